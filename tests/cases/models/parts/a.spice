* First part
* .include "never.spice"
.include "../shared.spice"
.model na nmos level=1
