dict set spec seed 1
::tcl::unsupported::assemble {label top; jump top}
