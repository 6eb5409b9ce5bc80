package ifneeded keaprim 0.1 [list source [file join $dir keaprim.tcl]]
