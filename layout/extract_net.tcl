# usage: NETS="met1_20_fo1 met2_2000_fo3" MAGDIR=dir OUTDIR=dir magic -dnull -noconsole -rcfile sky130A.magicrc extract_net.tcl
drc off
set magdir [file normalize $env(MAGDIR)]
set outdir [file normalize $env(OUTDIR)]
cd $outdir

# the substrate is named 0 so that the wire capacitance returns to the deck's ground;
# under its default name VSUBS it would be a floating node inside the subcircuit
set SUB 0

foreach net $env(NETS) {
    if {![file isfile $magdir/$net.mag]} {
        puts stderr "ulv-extract: no layout $magdir/$net.mag"
        continue
    }
    load $magdir/$net
    select top cell

    extract do local
    extract no resistance
    extract all

    # lvs goes first because it sets cthresh to infinity
    ext2spice lvs
    ext2spice resistor tee on
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -o $outdir/$net.raw
    file delete $outdir/$net.ext
}
quit -noprompt
