* STATIC BAND CODE
.param band0_v=0 band1_v=0 band2_v=0
vband0 band0_drive 0 {band0_v*vdd}
vband1 band1_drive 0 {band1_v*vdd}
vband2 band2_drive 0 {band2_v*vdd}
