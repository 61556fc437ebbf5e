* Band and vtune sequence of the tune bench, written by benches/tune_steps.py.
.csparam steps_stop=5.6e-06
vtune vtune_drive 0 pwl(0 0.3 1.1e-06 0.3 1.101e-06 1.5 1.4e-06 1.5 1.401e-06 1.5 
+ 1.7e-06 1.5 1.701e-06 0.3 2e-06 0.3 2.001e-06 0.3 2.3e-06 0.3 2.301e-06 1.5 2.6e-06 1.5 
+ 2.601e-06 1.5 2.9e-06 1.5 2.901e-06 0.3 3.2e-06 0.3 3.201e-06 0.3 3.5e-06 0.3 
+ 3.501e-06 1.5 3.8e-06 1.5 3.801e-06 1.5 4.1e-06 1.5 4.101e-06 0.3 4.4e-06 0.3 
+ 4.401e-06 0.3 4.7e-06 0.3 4.701e-06 1.5 5e-06 1.5 5.001e-06 1.5 5.3e-06 1.5 
+ 5.301e-06 0.3)
vband0 band0_drive 0 pwl(0 {vdd*0} 1.1e-06 {vdd*0} 1.101e-06 {vdd*0} 1.4e-06 {vdd*0} 
+ 1.401e-06 {vdd*1} 1.7e-06 {vdd*1} 1.701e-06 {vdd*1} 2e-06 {vdd*1} 2.001e-06 {vdd*0} 
+ 2.3e-06 {vdd*0} 2.301e-06 {vdd*0} 2.6e-06 {vdd*0} 2.601e-06 {vdd*1} 2.9e-06 {vdd*1} 
+ 2.901e-06 {vdd*1} 3.2e-06 {vdd*1} 3.201e-06 {vdd*0} 3.5e-06 {vdd*0} 3.501e-06 {vdd*0} 
+ 3.8e-06 {vdd*0} 3.801e-06 {vdd*1} 4.1e-06 {vdd*1} 4.101e-06 {vdd*1} 4.4e-06 {vdd*1} 
+ 4.401e-06 {vdd*0} 4.7e-06 {vdd*0} 4.701e-06 {vdd*0} 5e-06 {vdd*0} 5.001e-06 {vdd*1} 
+ 5.3e-06 {vdd*1} 5.301e-06 {vdd*1})
vband1 band1_drive 0 pwl(0 {vdd*0} 1.1e-06 {vdd*0} 1.101e-06 {vdd*0} 1.4e-06 {vdd*0} 
+ 1.401e-06 {vdd*0} 1.7e-06 {vdd*0} 1.701e-06 {vdd*0} 2e-06 {vdd*0} 2.001e-06 {vdd*1} 
+ 2.3e-06 {vdd*1} 2.301e-06 {vdd*1} 2.6e-06 {vdd*1} 2.601e-06 {vdd*1} 2.9e-06 {vdd*1} 
+ 2.901e-06 {vdd*1} 3.2e-06 {vdd*1} 3.201e-06 {vdd*0} 3.5e-06 {vdd*0} 3.501e-06 {vdd*0} 
+ 3.8e-06 {vdd*0} 3.801e-06 {vdd*0} 4.1e-06 {vdd*0} 4.101e-06 {vdd*0} 4.4e-06 {vdd*0} 
+ 4.401e-06 {vdd*1} 4.7e-06 {vdd*1} 4.701e-06 {vdd*1} 5e-06 {vdd*1} 5.001e-06 {vdd*1} 
+ 5.3e-06 {vdd*1} 5.301e-06 {vdd*1})
vband2 band2_drive 0 pwl(0 {vdd*0} 1.1e-06 {vdd*0} 1.101e-06 {vdd*0} 1.4e-06 {vdd*0} 
+ 1.401e-06 {vdd*0} 1.7e-06 {vdd*0} 1.701e-06 {vdd*0} 2e-06 {vdd*0} 2.001e-06 {vdd*0} 
+ 2.3e-06 {vdd*0} 2.301e-06 {vdd*0} 2.6e-06 {vdd*0} 2.601e-06 {vdd*0} 2.9e-06 {vdd*0} 
+ 2.901e-06 {vdd*0} 3.2e-06 {vdd*0} 3.201e-06 {vdd*1} 3.5e-06 {vdd*1} 3.501e-06 {vdd*1} 
+ 3.8e-06 {vdd*1} 3.801e-06 {vdd*1} 4.1e-06 {vdd*1} 4.101e-06 {vdd*1} 4.4e-06 {vdd*1} 
+ 4.401e-06 {vdd*1} 4.7e-06 {vdd*1} 4.701e-06 {vdd*1} 5e-06 {vdd*1} 5.001e-06 {vdd*1} 
+ 5.3e-06 {vdd*1} 5.301e-06 {vdd*1})
