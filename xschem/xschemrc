# The kit's xschem setup, with our own symbols after the kit's

source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# The testbenches read their shared lines from the project's xschem folder
# through POHAKU_ROOT, because CACE netlists them from a folder of its own
if {![info exists env(POHAKU_ROOT)]} {
    set env(POHAKU_ROOT) [file dirname [file dirname [file normalize [info script]]]]
}
