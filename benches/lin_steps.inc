* Band and vtune sequence of the lin bench, written by benches/tune_steps.py.
.csparam steps_stop=3.2e-06
vtune vtune_drive 0 pwl(0 1.4 1.1e-06 1.4 1.101e-06 1.2 1.28e-06 1.2 1.281e-06 1.0 
+ 1.46e-06 1.0 1.461e-06 0.8 1.64e-06 0.8 1.641e-06 0.6 1.82e-06 0.6 1.821e-06 0.4 
+ 2e-06 0.4 2.001e-06 0.4 2.3e-06 0.4 2.301e-06 0.6 2.48e-06 0.6 2.481e-06 0.8 
+ 2.66e-06 0.8 2.661e-06 1.0 2.84e-06 1.0 2.841e-06 1.2 3.02e-06 1.2 3.021e-06 1.4)
vband0 band0_drive 0 pwl(0 {vdd*1} 1.1e-06 {vdd*1} 1.101e-06 {vdd*1} 1.28e-06 {vdd*1} 
+ 1.281e-06 {vdd*1} 1.46e-06 {vdd*1} 1.461e-06 {vdd*1} 1.64e-06 {vdd*1} 1.641e-06 {vdd*1} 
+ 1.82e-06 {vdd*1} 1.821e-06 {vdd*1} 2e-06 {vdd*1} 2.001e-06 {vdd*0} 2.3e-06 {vdd*0} 
+ 2.301e-06 {vdd*0} 2.48e-06 {vdd*0} 2.481e-06 {vdd*0} 2.66e-06 {vdd*0} 2.661e-06 {vdd*0} 
+ 2.84e-06 {vdd*0} 2.841e-06 {vdd*0} 3.02e-06 {vdd*0} 3.021e-06 {vdd*0})
vband1 band1_drive 0 pwl(0 {vdd*1} 1.1e-06 {vdd*1} 1.101e-06 {vdd*1} 1.28e-06 {vdd*1} 
+ 1.281e-06 {vdd*1} 1.46e-06 {vdd*1} 1.461e-06 {vdd*1} 1.64e-06 {vdd*1} 1.641e-06 {vdd*1} 
+ 1.82e-06 {vdd*1} 1.821e-06 {vdd*1} 2e-06 {vdd*1} 2.001e-06 {vdd*0} 2.3e-06 {vdd*0} 
+ 2.301e-06 {vdd*0} 2.48e-06 {vdd*0} 2.481e-06 {vdd*0} 2.66e-06 {vdd*0} 2.661e-06 {vdd*0} 
+ 2.84e-06 {vdd*0} 2.841e-06 {vdd*0} 3.02e-06 {vdd*0} 3.021e-06 {vdd*0})
vband2 band2_drive 0 pwl(0 {vdd*1} 1.1e-06 {vdd*1} 1.101e-06 {vdd*1} 1.28e-06 {vdd*1} 
+ 1.281e-06 {vdd*1} 1.46e-06 {vdd*1} 1.461e-06 {vdd*1} 1.64e-06 {vdd*1} 1.641e-06 {vdd*1} 
+ 1.82e-06 {vdd*1} 1.821e-06 {vdd*1} 2e-06 {vdd*1} 2.001e-06 {vdd*0} 2.3e-06 {vdd*0} 
+ 2.301e-06 {vdd*0} 2.48e-06 {vdd*0} 2.481e-06 {vdd*0} 2.66e-06 {vdd*0} 2.661e-06 {vdd*0} 
+ 2.84e-06 {vdd*0} 2.841e-06 {vdd*0} 3.02e-06 {vdd*0} 3.021e-06 {vdd*0})
