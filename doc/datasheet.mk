# ============================================================================
# datasheet.mk            datasheet plots and electrical table
# ============================================================================
DATASHEET_RUN  ?= build/signoff/anslim
DATASHEET_NAME ?=

.PHONY: datasheet-plots
datasheet-plots: deps
	$(PYTHON) -m scripts.datasheet $(DATASHEET_RUN) doc $(if $(DATASHEET_NAME),--name "$(DATASHEET_NAME)")
