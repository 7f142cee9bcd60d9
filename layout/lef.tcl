# ============================================================================
# lef.tcl                 LEF abstract of one drawn block
# ============================================================================
# Magic reads the GDS as drawn, so the abstract's pins are the labels that
# sign-off's LVS matched.
set cell $env(LEF_CELL)
gds readonly true
gds read build/gds/$cell.gds
load $cell
select top cell
lef write build/lef/$cell.lef -hide
quit -noprompt
