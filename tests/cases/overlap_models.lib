* Empty model sections, for stand-ins that hold no kit device
.lib tt
.endl tt
.lib ss
.endl ss
.lib ff
.endl ff
