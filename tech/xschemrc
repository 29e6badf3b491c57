# xschem start-up file for splitphase_boostlib
# use with: xschem --rcfile tech/xschemrc cells/NAME/NAME.sch

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
    error "tech/xschemrc: PDK_ROOT is not set"
}
set PDK_ROOT $env(PDK_ROOT)
set PDK sky130A
set kit_xschem $PDK_ROOT/$PDK/libs.tech/xschem
if {![file isdirectory $kit_xschem/sky130_fd_pr]} {
    error "tech/xschemrc: no sky130_fd_pr symbols under \$PDK_ROOT/$PDK/libs.tech/xschem"
}

# the kit's own xschemrc is not sourced, because it opens TCP port 2022
# for bespice even in batch runs
set project_cells [file join [file dirname [file dirname [file normalize [info script]]]] cells]

# symbol search path
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
append XSCHEM_LIBRARY_PATH :$kit_xschem
append XSCHEM_LIBRARY_PATH :$project_cells
foreach cell_dir [lsort [glob -nocomplain -type d -directory $project_cells *]] {
    append XSCHEM_LIBRARY_PATH :$cell_dir
}
