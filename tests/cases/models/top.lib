* Model library of the model file tests
.lib one
.param corner_factor=1
.include "parts/a.spice"
.lib "other.lib" two
.endl one

.LIB three
.inc parts/c.spice
.ENDL three
