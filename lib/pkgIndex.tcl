# forgedelay package index

foreach {name file} {
    util        util.tcl
    cells       cells.tcl
    extracted   extracted.tcl
    kit         kit.tcl
    netlist     netlist.tcl
    measure     measure.tcl
    cache       cache.tcl
    deck        deck.tcl
    runner      runner.tcl
    table       table.tcl
    constraint  constraint.tcl
    constraint_grid constraint_grid.tcl
    characterise characterise.tcl
    leakage     leakage.tcl
    constraint_check constraint_check.tcl
    liberty     liberty.tcl
    report      report.tcl
    compare     compare.tcl
    pending     pending.tcl
    benchmark   benchmark.tcl
    models      models.tcl
    manifest    manifest.tcl
    dominance   dominance.tcl
    design      design.tcl
    design_spice design_spice.tcl
    stimulus    stimulus.tcl
    timed_paths timed_paths.tcl
    sdf         sdf.tcl
    libtiming   libtiming.tcl
    sdf_read    sdf_read.tcl
    sta         sta.tcl
    sdf_check   sdf_check.tcl
    icarus      icarus.tcl
    verilog     verilog.tcl
    specify     specify.tcl
} {
    package ifneeded forgedelay::$name 1.0 [list source [file join $dir $file]]
}
unset name file
