* Shared parameters
.param shared=1
