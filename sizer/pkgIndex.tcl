package ifneeded gieps 0.1 [list source [file join $dir gieps.tcl]]
