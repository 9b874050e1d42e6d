# ccii_pos

ccii_pos is the non-inverting second-generation current conveyor (K = +1) of the biquad. A complementary folded-cascode input stage drives a push-pull output whose class-AB bias is set by two floating sources (MPAB and MNAB) and their replicas. X is the follower's output and Z carries a cascoded copy of the output current. The follower is Miller-compensated by two 25 um by 25 um MIM capacitors from the output gates to X, each in series with a triode transistor (MRP and MRN) that moves the right-half-plane zero of the Miller capacitor into the left half-plane.

The netlist `cells/ccii_pos.spice` is written by `python3 -m samplechain.conveyor specs/biquad_class1a.toml ccii_pos OUT` and the layout by `python3 -m samplechain.layout.cell cells/ccii_pos.spice ccii_pos OUT.gds`. The sizer reads the saturation voltage of the output devices from the gm/ID table of the kit transistors at ss_cold_low (`samplechain/tables/gmid.csv`, measured at a drain-source voltage of 1 V) and takes the least number of 10 um fingers whose saturation voltage at the full-scale current plus the output quiescent current stays within 55 % of the headroom per device. This gives 30 um for the NMOS and 90 um for the PMOS output, copy and mirror devices. The PMOS needs 80.9 um by the table, one finger more than the 80 um that the earlier direct ngspice runs gave, because their diode-connected device sat at a larger drain-source voltage. It then measures the Z output resistance at ff_hot_high and refuses a design under 5 MOhm. Last, it runs the three conveyor testbenches on the schematic at every corner and refuses a design that misses the overshoot, Z noise or quiescent-current row. The lag row is open (section Compensation), so its worst value is written into the netlist header instead of being refused.

## Ports

| port | direction | use |
|---|---|---|
| Y | input | high-impedance voltage input |
| X | input/output | follower output and current input |
| Z | output | current output, K = +1 |
| IB | input | 10 uA bias current, drawn from VDD into the cell |
| VDD | supply | 3.0 V to 3.6 V |
| VSS | supply | ground and substrate |

## Testbenches

Every bench feeds IB with 10 uA and holds VCM at 1.5 V. ccii_pos takes two positions in the filter, the integrator CCII2, whose X drives R1, and the follower CCII4, whose X drives R3. Both resistors are 13.26 kOhm at C = 12 pF, and where the speed is measured each position has 0.3 pF of wiring at X. The sample-and-hold is driven by a buffer of its own from the lowpass node, so no 1 pF switch load sits on an X node.

| bench | figures |
|---|---|
| `benches/ccii_pos_dc.sp` | quiescent current; B at VCM and at VCM +/- 0.75 V, Rx and K from the small-signal transfer at 1 Hz; Rz at both ends of the Z window; K at +/-55 uA over the Z window |
| `benches/ccii_pos_step.sp` | overshoot of a 50 mV step at Y and phase lag of Vx/Vy at 1 MHz at X2 and X4 and their worst; Cx |
| `benches/ccii_pos_noise.sp` | Z output noise current from 1 kHz to 1 MHz with Z held at VCM and read through a zero-volt source, and its spot densities at 1 kHz, 10 kHz, 100 kHz and 1 MHz |

Cx is the imaginary part of the Z current over Vx at 1 MHz at X2, divided by the conveyed transfer that a unit current forced into X gives at the same frequency, less the 0.3 pF of wiring.

The overshoot is the peak over the final value, or the swing left between 2.5 us and 2.9 us if that is larger, so a follower that still rings 1.5 us after the step cannot pass on a lucky final value. The noise bench returns to the sparse solver for its noise analysis, because the KLU solver that the configuration selects for the extracted netlists has none.

## Figures

The figures of both conveyors after extraction at every corner are in the conveyor datasheet (`doc/conveyors.md`), generated from the sign-off run. The least Z output resistance in the schematic is 365 MOhm at ff_hot_high (sizer run, written in the netlist header).

## Compensation

The lag row asks for a closed-loop bandwidth of about 30 MHz, because the lag of a follower whose loop crosses unity at fu is close to f/fu radians. The output and copy devices are sized for the full-scale current of 55 uA at 0.2 V of saturation voltage and L = 2 um, so each output gate carries 0.3 pF to 0.5 pF, while the output quiescent current, which sets their transconductance, is held near 5 uA by the Z noise row. The second pole of the loop therefore stays near 20 MHz, and a unity-gain crossover above about 7 MHz leaves too little phase margin for the overshoot row at some corner.

Four compensations were simulated on the schematic with the three testbenches (`python3 -m samplechain.conveyor --characterise NETLIST`, netlists in `cells/attempts/`). The figures below are the least and greatest over tt, ss_cold_low and ff_hot_high.

| compensation | overshoot | lag at 1 MHz | Z noise | quiescent current at tt |
|---|---|---|---|---|
| step 1 cell, 16 um by 16 um Miller capacitors at the output gates | 28 % to 39 % | 8.7 to 11.1 degrees | 3.45 to 4.50 nArms | 34.2 uA |
| 8 um by 8 um capacitors from X into the folded-cascode sources (`ccii_pos_indirect`) | oscillates near 20 MHz, over 100 % | 2.1 to 3.5 degrees | 3.27 to 3.82 nArms | 30.6 uA |
| input tails at 12 uA, 12 um by 12 um Miller capacitors with triode resistors (`ccii_pos_wide_input`) | oscillates, 99 % to 120 % | 1.7 to 3.1 degrees | 3.51 to 4.08 nArms | 44.0 uA |
| input tails at 6 uA, 25 um by 25 um Miller capacitors with triode resistors (the cell) | 0 % to 2.0 % | 11.6 to 16.9 degrees | 3.30 to 3.84 nArms | 30.6 uA |

The cell keeps the overshoot, noise and current rows and gives up the lag. Compensation into the folded-cascode sources removes the right-half-plane zero, but the cascodes carry only about 1.7 uA, so their source impedance in series with the capacitor forms a complex pole pair near 20 MHz. Doubling the input tails halves the lag and the first-stage noise, but the quiescent current exceeds its row and the loop still oscillates at every corner. The crossover frequency also moves widely over the corners, because the input pairs run in weak inversion, where gm falls with temperature, so the lag is worst at ff_hot_high and the overshoot at ss_cold_low.

The output cascodes are short (PMOS L = 1 um, NMOS L = 2 um) to keep their poles above the crossover. K at +/-55 uA stays within its limits after extraction with the NMOS cascode at 2 um. The triode resistors were set from runs of the step testbench on the extracted netlist of the drawn cell with their widths varied. The NMOS side (W = 1 um, L = 2 um) sets the overshoot at ff_hot_high and the PMOS side (W = 1.3 um, L = 1 um) the overshoot at ss_cold_low.

## Layout

All PMOS share one N-well inside one N-tap ring, and all NMOS sit in one P-tap ring, with the devices abutted at the diffusion and poly spacing rules. Matched groups (the input pairs, the folded sources and cascodes, the floating sources, the output and copy pairs and their cascodes) are interdigitated with a dummy finger at each end, whose gate and diffusions are tied to one net. Routing uses local interconnect, metal 1 and metal 2 only, so metal 3 and above stay free over the transistors. The two Miller capacitors stand in a column at the right end of the cell, and the ports are labelled on metal 1 or metal 2 at the cell edge. The gates of the input pair on the X side are joined to the X port by a wire of their own, so that the output current does not flow through the path that the follower senses. No via or contact may join that wire to the rest of X away from the port, and the drawer refuses a layout in which one does, because such a joint made B exceed 1 after extraction. For the same reason the supplies are drawn as a star. The sources of the output and copy devices (and of the mirrors in ccii_neg) reach the VDD and VSS ports on a strap of their own, and the tap rings, which carry the bodies of every device, join the port apart from that strap together with the sources of the input, tail, folded and bias devices. The load current therefore never flows through metal that a quiet device shares.

The bounding box is 92.5 um by 55.9 um (5,171 um2), of which the capacitor column takes about 1,500 um2. It was 4,847 um2 with the 80 um PMOS devices of the repair. DRC (Magic and KLayout), LVS and extraction pass in the same sign-off run.
