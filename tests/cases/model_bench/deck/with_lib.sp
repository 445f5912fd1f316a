deck with its own models
.lib /nowhere/cornerMOSlv.lib mos_tt
r1 a 0 1k
.end
