# ============================================================================
# xschemrc                xschem search path for the channel's symbol
# ============================================================================
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
