# ------------------------------------------------------------------------------
# xschemrc    project xschem set-up on top of the PDK's own
# ------------------------------------------------------------------------------

# The PDK's rc file takes the kit from env(PDK), which other flows set to
# another kit on this machine, so it is pinned here before sourcing.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Project symbols, found from the project root where make runs
append XSCHEM_LIBRARY_PATH :[pwd]/xschem
set netlist_type spice
