* saruwb_core stack headroom
.include ../ip/saruwb.spice

* supply and test input
vdd vdd 0 {vdd}
vtest testdrive 0 0
rtest testdrive test 1k

* part awake
ven endrive 0 {vdd}
ren endrive en 1k

* 50 ohm ports
rsource rfin 0 50
rload rfout 0 50

* tester pin on atest
catest atest 0 10p
ratest atest 0 1meg

* Bias the whole IP, so that each coil's series loss in the stack comes from
* ip/saruwb.spice and the coil model, and a retune reaches this bench.
x1 rfin rfout test atest en vdd 0 saruwb

* The extracted core renumbers its devices, so Vds and Vdsat of M1 and M1c
* cannot be read there. Each probe is one 5 um finger of the device, held
* outside the core at that device's terminal voltages, and reports the
* device's own internal Vds and Vdsat.
vprobe1_drain probe1_drain 0 0
vprobe1_gate probe1_gate 0 0
vprobe1_source probe1_source 0 0
xprobe1 probe1_drain probe1_gate probe1_source 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vprobe1c_drain probe1c_drain 0 0
vprobe1c_gate probe1c_gate 0 0
vprobe1c_source probe1c_source 0 0
xprobe1c probe1c_drain probe1c_gate probe1c_source 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
op
let idd = -i(vdd)
echo $&idd > supply.txt

* copy M1's and M1c's terminals onto the probes
let m1_drain = v(x1.xcore.n1)
let m1_gate = v(x1.xcore.g1)
let m1_source = v(x1.s1)
let m1c_drain = v(x1.d1)
let m1c_gate = v(x1.xcore.vb1c)
alter vprobe1_drain dc = m1_drain
alter vprobe1_gate dc = m1_gate
alter vprobe1_source dc = m1_source
alter vprobe1c_drain dc = m1c_drain
alter vprobe1c_gate dc = m1c_gate
alter vprobe1c_source dc = m1_drain
op

* write Vds and Vdsat of each
let m1_vds = @m.xprobe1.msky130_fd_pr__nfet_01v8[vds]
let m1_vdsat = @m.xprobe1.msky130_fd_pr__nfet_01v8[vdsat]
let m1c_vds = @m.xprobe1c.msky130_fd_pr__nfet_01v8[vds]
let m1c_vdsat = @m.xprobe1c.msky130_fd_pr__nfet_01v8[vdsat]
echo $&m1_vds $&m1_vdsat $&m1c_vds $&m1c_vdsat > stack.txt
.endc
.end
