biasloop: loop gain of the bias cell's regulator by Tian's method, loop broken between RU and ref

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k

* REFERENCE
* A diode of the tail's reference size on 100 uA stands in for vco_tail's nbias pin.
iref 0 nbias 100u
xref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

xbias nbias en vbg vlo vhi vmid vsw vdd 0 vco_bias

* LOADS
* vsw feeds the bank's and the tail's band inverters, which in band 0 put ten
* 16 um square decoupling MIMs and about 1.5 pF of switch gates on it. The other
* outputs feed gates only.
xcsw vsw 0 sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=10
csw_gates vsw 0 1.5p
cbg vbg 0 1p
clo vlo 0 0.5p
chi vhi 0 0.5p
cmid vmid 0 0.5p

* LOOP BREAK
* The driving side (RU) is moved onto ref_drive by the bench's script. Run 1
* injects a series voltage, run 2 a shunt current into ref.
vprobe xbias.ref_drive xbias.ref dc 0 ac 1
iprobe 0 xbias.ref dc 0 ac 0

.control
set num_threads=1
op
let vreg_op = v(xbias.vreg)
echo "vreg_v = $&vreg_op"
ac dec 40 100 1g
wrdata biasloop_voltage.txt v(xbias.ref_drive) v(xbias.ref)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100 1g
wrdata biasloop_current.txt i(vprobe)
shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
