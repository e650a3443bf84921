known answer for the device voltage check: stand-in devices named as the kit's, with set terminal voltages
.model nlow nmos level=1
.model plow pmos level=1
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b nlow w=1e-6 l=0.15e-6
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b
msky130_fd_pr__pfet_01v8 d g s b plow w=1e-6 l=0.15e-6
.ends
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b
msky130_fd_pr__nfet_g5v0d10v5 d g s b nlow w=1e-6 l=0.5e-6
.ends
.subckt pair a b c e
xn a b c e sky130_fd_pr__nfet_01v8
.ends

* drain at 2.0 V from 10 to 20 ns over a body at -0.1 V: 2.1 V drain to body at 15 ns
vd1 d1 0 pwl(0 0.5 10n 0.5 11n 2.0 20n 2.0 21n 0.5 60n 0.5)
vg1 g1 0 0.3
vb1 b1 0 -0.1
xinner d1 g1 0 b1 pair

* gate at -1.5 V from 40 to 50 ns under a 1.0 V drain, source and body: 2.5 V
vdd vdd 0 1.0
vg2 g2 0 pwl(0 0 40n 0 41n -1.5 50n -1.5 51n 0 60n 0)
xp vdd g2 vdd vdd sky130_fd_pr__pfet_01v8

* a 5 V device with 3.3 V across it is not checked
vhv hv 0 3.3
xhv hv 0 0 0 sky130_fd_pr__nfet_g5v0d10v5

.control
tran 0.1n 60n
listing e > device_voltage.listing
write device_voltage.raw
.endc
.end
