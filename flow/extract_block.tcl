# magic -dnull -noconsole -rcfile <kit magicrc> flow/extract_block.tcl
# with EXTRACT_GDS, EXTRACT_TOP and EXTRACT_OUT in the environment

proc fail {message} {
    puts stderr "extract_block: error: $message"
    exit 1
}

foreach name {EXTRACT_GDS EXTRACT_TOP EXTRACT_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set gds [file normalize $::env(EXTRACT_GDS)]
set top $::env(EXTRACT_TOP)
set out [file normalize $::env(EXTRACT_OUT)]
if {![file readable $gds]} {
    fail "$gds: no such GDS"
}
file mkdir [file dirname $out]

# read-only keeps the layers of the cells as drawn, so implants and the
# thick-oxide marker are not rebuilt from Magic's own layers
if {[catch {
    gds readonly true
    gds read $gds
} message]} {
    fail "$gds: $message"
}
if {[lsearch -exact [cellname list allcells] $top] < 0} {
    fail "$gds holds no cell $top"
}

# flat extraction, so coupling across cell edges is seen as in one layout;
# labels of the instances come along as instance.pin
load $top
select top cell
if {[catch {flatten ${top}_flat} message]} {
    fail "flatten of $top: $message"
}
load ${top}_flat

# ext2spice reads the .ext files from the working folder
cd [file dirname $out]
extract style ngspice()
extract do capacitance
extract no resistance
extract all

ext2spice cthresh 0
ext2spice format ngspice
ext2spice subcircuit top on
if {[catch {ext2spice -o $out} message]} {
    fail "ext2spice: $message"
}
if {![file exists $out]} {
    fail "ext2spice wrote no $out"
}
quit -noprompt
