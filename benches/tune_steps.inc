* Band and vtune sequence of the tune bench, written by benches/tune_steps.py.
.csparam tune_stop=5.77e-06
vtune vtune_drive 0 pwl(0 0.3 1.1e-06 0.3 1.101e-06 0.5 1.24e-06 0.5 1.241e-06 0.7 
+ 1.38e-06 0.7 1.381e-06 0.9 1.52e-06 0.9 1.521e-06 1.1 1.66e-06 1.1 1.661e-06 1.3 
+ 1.8e-06 1.3 1.801e-06 1.5 1.94e-06 1.5 1.941e-06 1.5 2.17e-06 1.5 2.171e-06 0.3 
+ 2.4e-06 0.3 2.401e-06 0.3 2.63e-06 0.3 2.631e-06 1.5 2.86e-06 1.5 2.861e-06 1.5 
+ 3.09e-06 1.5 3.091e-06 0.3 3.32e-06 0.3 3.321e-06 0.3 3.55e-06 0.3 3.551e-06 1.5 
+ 3.78e-06 1.5 3.781e-06 1.5 4.01e-06 1.5 4.011e-06 0.3 4.24e-06 0.3 4.241e-06 0.3 
+ 4.47e-06 0.3 4.471e-06 1.5 4.7e-06 1.5 4.701e-06 1.5 4.93e-06 1.5 4.931e-06 1.3 
+ 5.07e-06 1.3 5.071e-06 1.1 5.21e-06 1.1 5.211e-06 0.9 5.35e-06 0.9 5.351e-06 0.7 
+ 5.49e-06 0.7 5.491e-06 0.5 5.63e-06 0.5 5.631e-06 0.3)
vband0 band0_drive 0 pwl(0 {vdd*0} 1.1e-06 {vdd*0} 1.101e-06 {vdd*0} 1.24e-06 {vdd*0} 
+ 1.241e-06 {vdd*0} 1.38e-06 {vdd*0} 1.381e-06 {vdd*0} 1.52e-06 {vdd*0} 1.521e-06 {vdd*0} 
+ 1.66e-06 {vdd*0} 1.661e-06 {vdd*0} 1.8e-06 {vdd*0} 1.801e-06 {vdd*0} 1.94e-06 {vdd*0} 
+ 1.941e-06 {vdd*1} 2.17e-06 {vdd*1} 2.171e-06 {vdd*1} 2.4e-06 {vdd*1} 2.401e-06 {vdd*0} 
+ 2.63e-06 {vdd*0} 2.631e-06 {vdd*0} 2.86e-06 {vdd*0} 2.861e-06 {vdd*1} 3.09e-06 {vdd*1} 
+ 3.091e-06 {vdd*1} 3.32e-06 {vdd*1} 3.321e-06 {vdd*0} 3.55e-06 {vdd*0} 3.551e-06 {vdd*0} 
+ 3.78e-06 {vdd*0} 3.781e-06 {vdd*1} 4.01e-06 {vdd*1} 4.011e-06 {vdd*1} 4.24e-06 {vdd*1} 
+ 4.241e-06 {vdd*0} 4.47e-06 {vdd*0} 4.471e-06 {vdd*0} 4.7e-06 {vdd*0} 4.701e-06 {vdd*1} 
+ 4.93e-06 {vdd*1} 4.931e-06 {vdd*1} 5.07e-06 {vdd*1} 5.071e-06 {vdd*1} 5.21e-06 {vdd*1} 
+ 5.211e-06 {vdd*1} 5.35e-06 {vdd*1} 5.351e-06 {vdd*1} 5.49e-06 {vdd*1} 5.491e-06 {vdd*1} 
+ 5.63e-06 {vdd*1} 5.631e-06 {vdd*1})
vband1 band1_drive 0 pwl(0 {vdd*0} 1.1e-06 {vdd*0} 1.101e-06 {vdd*0} 1.24e-06 {vdd*0} 
+ 1.241e-06 {vdd*0} 1.38e-06 {vdd*0} 1.381e-06 {vdd*0} 1.52e-06 {vdd*0} 1.521e-06 {vdd*0} 
+ 1.66e-06 {vdd*0} 1.661e-06 {vdd*0} 1.8e-06 {vdd*0} 1.801e-06 {vdd*0} 1.94e-06 {vdd*0} 
+ 1.941e-06 {vdd*0} 2.17e-06 {vdd*0} 2.171e-06 {vdd*0} 2.4e-06 {vdd*0} 2.401e-06 {vdd*1} 
+ 2.63e-06 {vdd*1} 2.631e-06 {vdd*1} 2.86e-06 {vdd*1} 2.861e-06 {vdd*1} 3.09e-06 {vdd*1} 
+ 3.091e-06 {vdd*1} 3.32e-06 {vdd*1} 3.321e-06 {vdd*0} 3.55e-06 {vdd*0} 3.551e-06 {vdd*0} 
+ 3.78e-06 {vdd*0} 3.781e-06 {vdd*0} 4.01e-06 {vdd*0} 4.011e-06 {vdd*0} 4.24e-06 {vdd*0} 
+ 4.241e-06 {vdd*1} 4.47e-06 {vdd*1} 4.471e-06 {vdd*1} 4.7e-06 {vdd*1} 4.701e-06 {vdd*1} 
+ 4.93e-06 {vdd*1} 4.931e-06 {vdd*1} 5.07e-06 {vdd*1} 5.071e-06 {vdd*1} 5.21e-06 {vdd*1} 
+ 5.211e-06 {vdd*1} 5.35e-06 {vdd*1} 5.351e-06 {vdd*1} 5.49e-06 {vdd*1} 5.491e-06 {vdd*1} 
+ 5.63e-06 {vdd*1} 5.631e-06 {vdd*1})
vband2 band2_drive 0 pwl(0 {vdd*0} 1.1e-06 {vdd*0} 1.101e-06 {vdd*0} 1.24e-06 {vdd*0} 
+ 1.241e-06 {vdd*0} 1.38e-06 {vdd*0} 1.381e-06 {vdd*0} 1.52e-06 {vdd*0} 1.521e-06 {vdd*0} 
+ 1.66e-06 {vdd*0} 1.661e-06 {vdd*0} 1.8e-06 {vdd*0} 1.801e-06 {vdd*0} 1.94e-06 {vdd*0} 
+ 1.941e-06 {vdd*0} 2.17e-06 {vdd*0} 2.171e-06 {vdd*0} 2.4e-06 {vdd*0} 2.401e-06 {vdd*0} 
+ 2.63e-06 {vdd*0} 2.631e-06 {vdd*0} 2.86e-06 {vdd*0} 2.861e-06 {vdd*0} 3.09e-06 {vdd*0} 
+ 3.091e-06 {vdd*0} 3.32e-06 {vdd*0} 3.321e-06 {vdd*1} 3.55e-06 {vdd*1} 3.551e-06 {vdd*1} 
+ 3.78e-06 {vdd*1} 3.781e-06 {vdd*1} 4.01e-06 {vdd*1} 4.011e-06 {vdd*1} 4.24e-06 {vdd*1} 
+ 4.241e-06 {vdd*1} 4.47e-06 {vdd*1} 4.471e-06 {vdd*1} 4.7e-06 {vdd*1} 4.701e-06 {vdd*1} 
+ 4.93e-06 {vdd*1} 4.931e-06 {vdd*1} 5.07e-06 {vdd*1} 5.071e-06 {vdd*1} 5.21e-06 {vdd*1} 
+ 5.211e-06 {vdd*1} 5.35e-06 {vdd*1} 5.351e-06 {vdd*1} 5.49e-06 {vdd*1} 5.491e-06 {vdd*1} 
+ 5.63e-06 {vdd*1} 5.631e-06 {vdd*1})
