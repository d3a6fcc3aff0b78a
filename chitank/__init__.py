"""chitank: SKY130 layout primitives for RF tiles, written as Magic Tcl."""
