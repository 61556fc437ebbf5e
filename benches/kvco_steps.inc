* Band and vtune sequence of the kvco bench, written by benches/tune_steps.py.
.csparam steps_stop=5e-06
vtune vtune_drive 0 pwl(0 1.4 1.1e-06 1.4 1.101e-06 1.3 1.28e-06 1.3 1.281e-06 1.2 
+ 1.46e-06 1.2 1.461e-06 1.1 1.64e-06 1.1 1.641e-06 1.0 1.82e-06 1.0 1.821e-06 0.9 
+ 2e-06 0.9 2.001e-06 0.8 2.18e-06 0.8 2.181e-06 0.7 2.36e-06 0.7 2.361e-06 0.6 
+ 2.54e-06 0.6 2.541e-06 0.5 2.72e-06 0.5 2.721e-06 0.4 2.9e-06 0.4 2.901e-06 0.4 
+ 3.2e-06 0.4 3.201e-06 0.5 3.38e-06 0.5 3.381e-06 0.6 3.56e-06 0.6 3.561e-06 0.7 
+ 3.74e-06 0.7 3.741e-06 0.8 3.92e-06 0.8 3.921e-06 0.9 4.1e-06 0.9 4.101e-06 1.0 
+ 4.28e-06 1.0 4.281e-06 1.1 4.46e-06 1.1 4.461e-06 1.2 4.64e-06 1.2 4.641e-06 1.3 
+ 4.82e-06 1.3 4.821e-06 1.4)
vband0 band0_drive 0 pwl(0 {vdd*1} 1.1e-06 {vdd*1} 1.101e-06 {vdd*1} 1.28e-06 {vdd*1} 
+ 1.281e-06 {vdd*1} 1.46e-06 {vdd*1} 1.461e-06 {vdd*1} 1.64e-06 {vdd*1} 1.641e-06 {vdd*1} 
+ 1.82e-06 {vdd*1} 1.821e-06 {vdd*1} 2e-06 {vdd*1} 2.001e-06 {vdd*1} 2.18e-06 {vdd*1} 
+ 2.181e-06 {vdd*1} 2.36e-06 {vdd*1} 2.361e-06 {vdd*1} 2.54e-06 {vdd*1} 2.541e-06 {vdd*1} 
+ 2.72e-06 {vdd*1} 2.721e-06 {vdd*1} 2.9e-06 {vdd*1} 2.901e-06 {vdd*0} 3.2e-06 {vdd*0} 
+ 3.201e-06 {vdd*0} 3.38e-06 {vdd*0} 3.381e-06 {vdd*0} 3.56e-06 {vdd*0} 3.561e-06 {vdd*0} 
+ 3.74e-06 {vdd*0} 3.741e-06 {vdd*0} 3.92e-06 {vdd*0} 3.921e-06 {vdd*0} 4.1e-06 {vdd*0} 
+ 4.101e-06 {vdd*0} 4.28e-06 {vdd*0} 4.281e-06 {vdd*0} 4.46e-06 {vdd*0} 4.461e-06 {vdd*0} 
+ 4.64e-06 {vdd*0} 4.641e-06 {vdd*0} 4.82e-06 {vdd*0} 4.821e-06 {vdd*0})
vband1 band1_drive 0 pwl(0 {vdd*1} 1.1e-06 {vdd*1} 1.101e-06 {vdd*1} 1.28e-06 {vdd*1} 
+ 1.281e-06 {vdd*1} 1.46e-06 {vdd*1} 1.461e-06 {vdd*1} 1.64e-06 {vdd*1} 1.641e-06 {vdd*1} 
+ 1.82e-06 {vdd*1} 1.821e-06 {vdd*1} 2e-06 {vdd*1} 2.001e-06 {vdd*1} 2.18e-06 {vdd*1} 
+ 2.181e-06 {vdd*1} 2.36e-06 {vdd*1} 2.361e-06 {vdd*1} 2.54e-06 {vdd*1} 2.541e-06 {vdd*1} 
+ 2.72e-06 {vdd*1} 2.721e-06 {vdd*1} 2.9e-06 {vdd*1} 2.901e-06 {vdd*0} 3.2e-06 {vdd*0} 
+ 3.201e-06 {vdd*0} 3.38e-06 {vdd*0} 3.381e-06 {vdd*0} 3.56e-06 {vdd*0} 3.561e-06 {vdd*0} 
+ 3.74e-06 {vdd*0} 3.741e-06 {vdd*0} 3.92e-06 {vdd*0} 3.921e-06 {vdd*0} 4.1e-06 {vdd*0} 
+ 4.101e-06 {vdd*0} 4.28e-06 {vdd*0} 4.281e-06 {vdd*0} 4.46e-06 {vdd*0} 4.461e-06 {vdd*0} 
+ 4.64e-06 {vdd*0} 4.641e-06 {vdd*0} 4.82e-06 {vdd*0} 4.821e-06 {vdd*0})
vband2 band2_drive 0 pwl(0 {vdd*1} 1.1e-06 {vdd*1} 1.101e-06 {vdd*1} 1.28e-06 {vdd*1} 
+ 1.281e-06 {vdd*1} 1.46e-06 {vdd*1} 1.461e-06 {vdd*1} 1.64e-06 {vdd*1} 1.641e-06 {vdd*1} 
+ 1.82e-06 {vdd*1} 1.821e-06 {vdd*1} 2e-06 {vdd*1} 2.001e-06 {vdd*1} 2.18e-06 {vdd*1} 
+ 2.181e-06 {vdd*1} 2.36e-06 {vdd*1} 2.361e-06 {vdd*1} 2.54e-06 {vdd*1} 2.541e-06 {vdd*1} 
+ 2.72e-06 {vdd*1} 2.721e-06 {vdd*1} 2.9e-06 {vdd*1} 2.901e-06 {vdd*0} 3.2e-06 {vdd*0} 
+ 3.201e-06 {vdd*0} 3.38e-06 {vdd*0} 3.381e-06 {vdd*0} 3.56e-06 {vdd*0} 3.561e-06 {vdd*0} 
+ 3.74e-06 {vdd*0} 3.741e-06 {vdd*0} 3.92e-06 {vdd*0} 3.921e-06 {vdd*0} 4.1e-06 {vdd*0} 
+ 4.101e-06 {vdd*0} 4.28e-06 {vdd*0} 4.281e-06 {vdd*0} 4.46e-06 {vdd*0} 4.461e-06 {vdd*0} 
+ 4.64e-06 {vdd*0} 4.641e-06 {vdd*0} 4.82e-06 {vdd*0} 4.821e-06 {vdd*0})
