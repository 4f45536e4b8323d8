* Second part, which names the shared file again
.include ../shared.spice
.model pa pmos level=1
