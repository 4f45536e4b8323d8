* Second library, called from section one
.lib two
.include parts/b.spice
.endl two
