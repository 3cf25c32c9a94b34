# usage: CELLS=inv_2 OUTDIR=dir magic -dnull -noconsole -rcfile sky130A.magicrc extract_cell_rc.tcl
drc off
set outdir [file normalize $env(OUTDIR)]
cd $outdir

foreach cell $env(CELLS) {
    set name sky130_fd_sc_hd__$cell
    puts "ulv-cell $name"
    load $name
    select top cell

    # the C-only netlist of the same .ext goes beside the RC one, whose capacitance is rebuilt from it
    extract do local
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice extresist off
    ext2spice -o $outdir/$name.craw

    # extresist in 8.3 reads the .sim and .nodes files that ext2sim writes
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice extresist on
    ext2spice -o $outdir/$name.raw
    ext2spice extresist off
}
quit -noprompt
