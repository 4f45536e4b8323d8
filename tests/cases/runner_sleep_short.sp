runner test deck for the stand-in ngspice
* sleep 0.5
.end
