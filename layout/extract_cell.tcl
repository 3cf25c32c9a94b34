# usage: CELLS="inv_2 nand3_1" OUTDIR=dir magic -dnull -noconsole -rcfile sky130A.magicrc extract_cell.tcl
drc off
set outdir [file normalize $env(OUTDIR)]
cd $outdir

foreach cell $env(CELLS) {
    set name sky130_fd_sc_hd__$cell
    load $name
    select top cell

    # capacitance only: the kit's tables match C-only netlists far better than RC ones
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -o $outdir/$name.raw
    file delete $outdir/$name.ext
}
quit -noprompt
