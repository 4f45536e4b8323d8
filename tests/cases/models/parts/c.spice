* Part of section three only
.model nb nmos level=1
