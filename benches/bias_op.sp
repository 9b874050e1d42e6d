bias_gen operating point: output currents into five conveyor bias inputs and the generator's own supply current
vdd vdd 0 {vdd}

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
op
let least = i(vm0)
let most = i(vm0)
foreach out 1 2 3 4
  if i(vm$out) < least
    let least = i(vm$out)
  end
  if i(vm$out) > most
    let most = i(vm$out)
  end
end
let ib_ua = least * 1e6
let ib_max_ua = most * 1e6
let own_ua = (-i(vdd) - i(vm0) - i(vm1) - i(vm2) - i(vm3) - i(vm4)) * 1e6
let idd_ua = -i(vdd) * 1e6
print ib_ua
print ib_max_ua
print own_ua
print idd_ua

* supply from 3.0 V to 3.6 V at the corner's process and temperature
dc vdd 3.0 3.6 0.3
let line_pct = 100 * (i(vm0)[2] - i(vm0)[0]) / i(vm0)[1]
let ib_33_ua = i(vm0)[1] * 1e6
print line_pct
print ib_33_ua
.endc
.end
