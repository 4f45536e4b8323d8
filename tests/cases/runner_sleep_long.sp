runner test deck for the stand-in ngspice
* sleep 2.5
.end
