* Band and vtune sequence of the tune bench, written by benches/tune_steps.py.
.csparam tune_stop=6.85e-06
vtune vtune_drive 0 pwl(0 0.3 1.1e-06 0.3 1.101e-06 0.5 1.33e-06 0.5 1.331e-06 0.7 
+ 1.56e-06 0.7 1.561e-06 0.9 1.79e-06 0.9 1.791e-06 1.1 2.02e-06 1.1 2.021e-06 1.3 
+ 2.25e-06 1.3 2.251e-06 1.5 2.48e-06 1.5 2.481e-06 1.5 2.71e-06 1.5 2.711e-06 0.3 
+ 2.94e-06 0.3 2.941e-06 0.3 3.17e-06 0.3 3.171e-06 1.5 3.4e-06 1.5 3.401e-06 1.5 
+ 3.63e-06 1.5 3.631e-06 0.3 3.86e-06 0.3 3.861e-06 0.3 4.09e-06 0.3 4.091e-06 1.5 
+ 4.32e-06 1.5 4.321e-06 1.5 4.55e-06 1.5 4.551e-06 0.3 4.78e-06 0.3 4.781e-06 0.3 
+ 5.01e-06 0.3 5.011e-06 1.5 5.24e-06 1.5 5.241e-06 1.5 5.47e-06 1.5 5.471e-06 1.3 
+ 5.7e-06 1.3 5.701e-06 1.1 5.93e-06 1.1 5.931e-06 0.9 6.16e-06 0.9 6.161e-06 0.7 
+ 6.39e-06 0.7 6.391e-06 0.5 6.62e-06 0.5 6.621e-06 0.3)
vband0 band0_drive 0 pwl(0 {vdd*0} 1.1e-06 {vdd*0} 1.101e-06 {vdd*0} 1.33e-06 {vdd*0} 
+ 1.331e-06 {vdd*0} 1.56e-06 {vdd*0} 1.561e-06 {vdd*0} 1.79e-06 {vdd*0} 1.791e-06 {vdd*0} 
+ 2.02e-06 {vdd*0} 2.021e-06 {vdd*0} 2.25e-06 {vdd*0} 2.251e-06 {vdd*0} 2.48e-06 {vdd*0} 
+ 2.481e-06 {vdd*1} 2.71e-06 {vdd*1} 2.711e-06 {vdd*1} 2.94e-06 {vdd*1} 2.941e-06 {vdd*0} 
+ 3.17e-06 {vdd*0} 3.171e-06 {vdd*0} 3.4e-06 {vdd*0} 3.401e-06 {vdd*1} 3.63e-06 {vdd*1} 
+ 3.631e-06 {vdd*1} 3.86e-06 {vdd*1} 3.861e-06 {vdd*0} 4.09e-06 {vdd*0} 4.091e-06 {vdd*0} 
+ 4.32e-06 {vdd*0} 4.321e-06 {vdd*1} 4.55e-06 {vdd*1} 4.551e-06 {vdd*1} 4.78e-06 {vdd*1} 
+ 4.781e-06 {vdd*0} 5.01e-06 {vdd*0} 5.011e-06 {vdd*0} 5.24e-06 {vdd*0} 5.241e-06 {vdd*1} 
+ 5.47e-06 {vdd*1} 5.471e-06 {vdd*1} 5.7e-06 {vdd*1} 5.701e-06 {vdd*1} 5.93e-06 {vdd*1} 
+ 5.931e-06 {vdd*1} 6.16e-06 {vdd*1} 6.161e-06 {vdd*1} 6.39e-06 {vdd*1} 6.391e-06 {vdd*1} 
+ 6.62e-06 {vdd*1} 6.621e-06 {vdd*1})
vband1 band1_drive 0 pwl(0 {vdd*0} 1.1e-06 {vdd*0} 1.101e-06 {vdd*0} 1.33e-06 {vdd*0} 
+ 1.331e-06 {vdd*0} 1.56e-06 {vdd*0} 1.561e-06 {vdd*0} 1.79e-06 {vdd*0} 1.791e-06 {vdd*0} 
+ 2.02e-06 {vdd*0} 2.021e-06 {vdd*0} 2.25e-06 {vdd*0} 2.251e-06 {vdd*0} 2.48e-06 {vdd*0} 
+ 2.481e-06 {vdd*0} 2.71e-06 {vdd*0} 2.711e-06 {vdd*0} 2.94e-06 {vdd*0} 2.941e-06 {vdd*1} 
+ 3.17e-06 {vdd*1} 3.171e-06 {vdd*1} 3.4e-06 {vdd*1} 3.401e-06 {vdd*1} 3.63e-06 {vdd*1} 
+ 3.631e-06 {vdd*1} 3.86e-06 {vdd*1} 3.861e-06 {vdd*0} 4.09e-06 {vdd*0} 4.091e-06 {vdd*0} 
+ 4.32e-06 {vdd*0} 4.321e-06 {vdd*0} 4.55e-06 {vdd*0} 4.551e-06 {vdd*0} 4.78e-06 {vdd*0} 
+ 4.781e-06 {vdd*1} 5.01e-06 {vdd*1} 5.011e-06 {vdd*1} 5.24e-06 {vdd*1} 5.241e-06 {vdd*1} 
+ 5.47e-06 {vdd*1} 5.471e-06 {vdd*1} 5.7e-06 {vdd*1} 5.701e-06 {vdd*1} 5.93e-06 {vdd*1} 
+ 5.931e-06 {vdd*1} 6.16e-06 {vdd*1} 6.161e-06 {vdd*1} 6.39e-06 {vdd*1} 6.391e-06 {vdd*1} 
+ 6.62e-06 {vdd*1} 6.621e-06 {vdd*1})
vband2 band2_drive 0 pwl(0 {vdd*0} 1.1e-06 {vdd*0} 1.101e-06 {vdd*0} 1.33e-06 {vdd*0} 
+ 1.331e-06 {vdd*0} 1.56e-06 {vdd*0} 1.561e-06 {vdd*0} 1.79e-06 {vdd*0} 1.791e-06 {vdd*0} 
+ 2.02e-06 {vdd*0} 2.021e-06 {vdd*0} 2.25e-06 {vdd*0} 2.251e-06 {vdd*0} 2.48e-06 {vdd*0} 
+ 2.481e-06 {vdd*0} 2.71e-06 {vdd*0} 2.711e-06 {vdd*0} 2.94e-06 {vdd*0} 2.941e-06 {vdd*0} 
+ 3.17e-06 {vdd*0} 3.171e-06 {vdd*0} 3.4e-06 {vdd*0} 3.401e-06 {vdd*0} 3.63e-06 {vdd*0} 
+ 3.631e-06 {vdd*0} 3.86e-06 {vdd*0} 3.861e-06 {vdd*1} 4.09e-06 {vdd*1} 4.091e-06 {vdd*1} 
+ 4.32e-06 {vdd*1} 4.321e-06 {vdd*1} 4.55e-06 {vdd*1} 4.551e-06 {vdd*1} 4.78e-06 {vdd*1} 
+ 4.781e-06 {vdd*1} 5.01e-06 {vdd*1} 5.011e-06 {vdd*1} 5.24e-06 {vdd*1} 5.241e-06 {vdd*1} 
+ 5.47e-06 {vdd*1} 5.471e-06 {vdd*1} 5.7e-06 {vdd*1} 5.701e-06 {vdd*1} 5.93e-06 {vdd*1} 
+ 5.931e-06 {vdd*1} 6.16e-06 {vdd*1} 6.161e-06 {vdd*1} 6.39e-06 {vdd*1} 6.391e-06 {vdd*1} 
+ 6.62e-06 {vdd*1} 6.621e-06 {vdd*1})
