bias_gen start-up: output bias current and start-up branch current after a supply ramp from 0 V
* the operating point at t = 0 has the supply at 0 V, so every node starts discharged as at a real power-up
vdd vdd 0 pwl(0 0 100u {vdd})

* five conveyor bias inputs, each an nmos diode as mnb of the conveyors
vm0 ib0 d0 0
xd0 d0 d0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2
vm1 ib1 d1 0
xd1 d1 d1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2
vm2 ib2 d2 0
xd2 d2 d2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2
vm3 ib3 d3 0
xd3 d3 d3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2
vm4 ib4 d4 0
xd4 d4 d4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2
xdut ib0 ib1 ib2 ib3 ib4 vdd 0 bias_gen

.control
set numdgt=8
option reltol=1e-5 abstol=1e-13
save all @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[isub]
+ @m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[isub]
+ @m.xdut.xmpb.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmpb.msky130_fd_pr__pfet_g5v0d10v5[isub]
+ @m.xdut.xmpo0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmpo0.msky130_fd_pr__pfet_g5v0d10v5[isub]
+ @m.xdut.xmpo1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmpo1.msky130_fd_pr__pfet_g5v0d10v5[isub]
+ @m.xdut.xmpo2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmpo2.msky130_fd_pr__pfet_g5v0d10v5[isub]
+ @m.xdut.xmpo3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmpo3.msky130_fd_pr__pfet_g5v0d10v5[isub]
+ @m.xdut.xmpo4.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xmpo4.msky130_fd_pr__pfet_g5v0d10v5[isub]
tran 0.2u 400u

* settled: the last 50 us, 250 us after the ramp ends
foreach out 0 1 2 3 4
  meas tran ib$out avg i(vm$out) from=350u to=400u
end
let least = ib0
foreach out 1 2 3 4
  if ib$out < least
    let least = ib$out
  end
end
let ib_ua = least * 1e6
print ib_ua

* the supply current that no core or output device draws is the start-up branch's. Their
* impact-ionisation current is counted too, because mp2 loses 0.25 uA to its well at ff_hot_high.
* The probes name the schematic's devices, so the bench runs on the schematic.
let supplied = 0
let supplied = supplied + @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[isub]
let supplied = supplied + @m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[isub]
let supplied = supplied + @m.xdut.xmpb.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xmpb.msky130_fd_pr__pfet_g5v0d10v5[isub]
let supplied = supplied + @m.xdut.xmpo0.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xmpo0.msky130_fd_pr__pfet_g5v0d10v5[isub]
let supplied = supplied + @m.xdut.xmpo1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xmpo1.msky130_fd_pr__pfet_g5v0d10v5[isub]
let supplied = supplied + @m.xdut.xmpo2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xmpo2.msky130_fd_pr__pfet_g5v0d10v5[isub]
let supplied = supplied + @m.xdut.xmpo3.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xmpo3.msky130_fd_pr__pfet_g5v0d10v5[isub]
let supplied = supplied + @m.xdut.xmpo4.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xmpo4.msky130_fd_pr__pfet_g5v0d10v5[isub]
let branch = -i(vdd) - supplied
meas tran startup avg branch from=350u to=400u
let startup_ua = startup * 1e6
print startup_ua
.endc
.end
