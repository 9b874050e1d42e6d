Design review
=============

The design review of the architecture holds twenty-one findings (R1 to R21), and the second review of the plan holds three cases (S1 to S3). Case P1 is the power-up fault, case P2 the in-band burst that starts it, case P3 the filter's response while an in-band tone plays, case P4 the spread of Q under mismatch after the slew boost, and case P5 a slew boost that conducts at rest in a mismatched die. Findings R1 to R14 come from the design review's sections Ordinary operation, Limits, errors and mode changes, and Budgets. Findings R15 to R18 come from its section Review of the step 1 conveyor and the floorplan change, and R19 to R21 from its section Review of the biquad schematic. Steps are those of the architecture, section Order of work. Step 4 is built in two parts: 4a (biquad schematic, ac and op benches, prediction) and 4b (bias generator, tran and noise benches, noise model, budget refusals). The repair of step 1 redraws ccii_pos toward its area budget and sizes it for its load inside the filter loop. Step 2 adds ccii_neg and measures both conveyors at the loads of their filter positions. The runs named in the table are listed in section Runs.

.. list-table::
   :header-rows: 1
   :widths: 4 20 6 24 24 22

   * - id
     - finding
     - severity
     - fix
     - test or run
     - state
   * - R1
     - The sensor's 1 pF at X1 is conveyed to V1 and moves f0 and Q out of their rows.
     - high
     - An input buffer CCII0 (ccii_neg with Y at VCM) holds the sensor node and delivers its current into X1. The sympy model carries Cs.
     - The model's f0 and Q shift with and without the buffer, against one ac run without the buffer in a pytest case. Every bench keeps the 1 pF sensor.
     - Model part done. The sympy model carries Cs (with Rs) at X1 or behind CCII0 and its 10 kOhm isolation resistor. At C = 5 pF without the buffer it gives f0 times 1/1.1326 and Q times 1.1326 with Cs alone, the hand value sqrt(1 + R4 Cs/(C1 R1)) within 0.1 %, and +12.9 % in Q with Rs, and no shift behind the buffer (symbolic model tests). At the design point with the conveyor figures at tt it predicts 1.0893 MHz and Q = 0.7814 with the buffer and 0.9881 MHz and Q = 0.8064 without it (sizing, step 3). Ac run done in step 4a: without the buffer the transistor-level biquad shifts the lowpass-fit f0 by -5.26 % and Q by -2.45 % at tt. The model with the conveyors' measured matrices predicts -5.35 % and -1.86 %, within 0.6 % of the ratios. The one-pole model predicts -9.29 % and +3.21 % and misses, a listed miss of the prediction tests (prediction tests).
   * - R2
     - Resistor and capacitor units taken from sheet values miss the kit's head, width and perimeter terms and put f0 below f0_tt.
     - high
     - The kit module computes each unit from the kit's own model expressions.
     - One res_high_po and one cap_mim_m3_1 unit, the sizer's value against an ngspice operating point within 0.5 %.
     - Done. ``kit.resistor_value`` and ``kit.capacitor_value`` evaluate the expressions of the kit's model files at the corner. Two resistor units (1.41 um by 3.6 um and 2.85 um by 8 um) and two MIM units (22.2 um square and 10 um by 20 um) agree with ngspice to its printed digits at the three corners, well inside 0.5 % (unit tests of the kit's units). The error of sheet values is larger than the finding says for this filter's unit: +33 % for the 1.41 um by 3.6 um resistor (1107.0 Ohm with a 221.0 Ohm head, against 829.8 Ohm) and +1.4 % to +2.3 % for the MIM units. The kit's MIM model has a width offset and no separate perimeter term.
   * - R3
     - Each conveyor's X capacitance is conveyed to its Z node, adds to C1 and C2 and lowers f0.
     - high
     - Cx is measured and carried into the model and the sizer. Cc is kept small and C is raised to 12 pF.
     - Figure cx_pf of the step benches of both cells (the conveyed X capacitance at 1 MHz, the worst position since the R19 rows), checked against a behavioural conveyor with a known Cx (conveyor tests). The prediction test with Cx included in step 4a.
     - Superseded by R19, which replaces the fix. Measured part done. Cx is 2.4 to 2.9 pF for ccii_pos and 3.4 to 3.7 pF for ccii_neg after extraction (step 2 sign-off, conveyor datasheet), larger than planned because the Miller capacitors sit at X. The sympy model carries Cx at every X node, conveyed to Z (step 3). It shows that Cx does not add to C1 and C2 as the finding assumes: at X1 it acts as the sensor's capacitance does, at X2 it adds R4 Cx/(C1 R3) to the s^2 term (1.41 Cx at the design point) and lowers Q, and at X3 it lowers Q only (symbolic model tests). With the Cx of the schematic at tt alone the model gives 0.767 MHz and Q = 0.655 (sizing, step 3). In step 4a the sizer's model takes each conveyor's measured small-signal matrix of its Y, X and Z terminals, which carries the conveyed Miller current at every frequency, and predicts the lowpass-fit f0 and Q of the transistor-level biquad within 1.4 % and 1.9 % at the three corners (prediction tests).
   * - R4
     - The noise budget leaves out the drain noise of the Z copies and mirrors, which puts the lowpass noise over 150 uVrms.
     - high
     - C = 12 pF, copies and mirrors in strong inversion with source degeneration, and a noise model with one term per resistor and per conveyor device group.
     - The noise model against the noise bench, term by term within 20 %.
     - Model and bench done in step 4b. The noise model has one term per resistor and per conveyor device group, white and flicker, with each group's Z current measured on the conveyor at its position and carried to LP through the model with measured terminal matrices. It agrees with ngspice's per-source contributions within 20 % per group at 1 kHz, 10 kHz, 100 kHz and 1 MHz and within 1 % in total at tt and ff_hot_high (noise tests). With the biquad's own bias generator the schematic gives 124.0 uVrms at tt, 124.9 uVrms at ss_cold_low and 132.6 uVrms at ff_hot_high, 11.6 % under 150 uVrms there (schematic sign-off, step 4b with bias generator). The generator adds about 2e-6 of the output power at tt (Lowpass noise, section Testbench). Without the key capacitance, the sizer chooses C as the least number of MIM units that meets noise_lp with 10 % margin at every corner on the model-corrected design and fits the area row. At the committed design point it takes 15 units with the conveyor budgets (131.2 uVrms at ff_hot_high), and with the drawn conveyors no count fits the area row (capacitance search runs, Biquad sizing, section Capacitance from the noise and area rows). The committed specification keeps its 12 pF, whose 148.7 uVrms at ff_hot_high on the schematic leaves 0.9 % of margin.
   * - R5
     - The follower can ring with its real load at X and raise Q.
     - medium
     - A step overshoot of at most 10 % with the load of each position inside the loop.
     - Binding rows ccii_pos_overshoot (X2 and X4, 13.26 kOhm and 0.3 pF) and ccii_neg_overshoot (X0, 10 kOhm to the sensor's 1 pF and 10 MOhm; X1, 13.26 kOhm and 0.3 pF; X3, 18.76 kOhm and 0.3 pF), each the worst of its positions, at the three corners after extraction.
     - Met for ccii_pos, 0.4 % to 5.8 % (step 2 sign-off). Not met for ccii_neg, in the pending list: 0.02 % to 22.7 % (step 2 sign-off), set by X0, while X1 and X3 stay under 4 %. In the schematic the cell meets the row (0 % to 7.9 %, ccii_neg attempts). Larger Miller capacitors bring the extracted X0 overshoot down to 10.01 % at best on the signed-off drawing, at the cost of 5 degrees of lag at the in-loop positions (ccii_neg extracted compensation), and the cell keeps the smaller ones (ccii_neg datasheet, section Compensation).
   * - R6
     - With a constant-gm bias the supply current spreads toward ff_hot_high and fails idd.
     - high
     - The budget is set at the worst corner (about 220 uA at tt, at most 360 uA anywhere), and the bias topology is chosen by its measured spread.
     - The sizer's predicted supply current against the op bench within 10 % at the three corners.
     - Prediction done. The sizer adds the conveyors' quiescent currents at each corner, from their characterisation, and the five bias inputs. On the schematic of the design of eqs. (9) to (11) the op bench gives 231.8 uA, 223.2 uA and 240.9 uA at tt, ss_cold_low and ff_hot_high, within 0.002 % of the prediction (biquad tests), with the bias inputs fed from VDD by the bench. Bias topology chosen in step 4b. With each core as the biquad's bias_gen, the op bench gives 247.1 uA, 234.2 uA and 255.8 uA for the threshold-referenced core (greatest over least 1.092) and 260.2 uA, 180.4 uA and 392.4 uA for a beta multiplier (2.176), so the threshold core is kept (Bias generator, section Choice of the core). The sizer now predicts 246.1 uA, 232.6 uA and 250.2 uA with the generator, within 2.2 % of the op bench (bias tests). Worst corner met; the 247.1 uA at tt is above the about 220 uA of the finding, a listed miss of the bias tests.
   * - R7
     - V1 and V2 swing below the input window of an NMOS pair at ss_cold_low, so the follower clips.
     - medium
     - A complementary input pair holds the window VCM +/- 0.75 V at 3.0 V and -40 °C.
     - Rows ccii_pos_b_low, ccii_pos_b_high, ccii_neg_b_low and ccii_neg_b_high (B at VCM - 0.75 V and VCM + 0.75 V) at the three corners after extraction, and the stopband tran cases at 1.9 MHz and 5 MHz.
     - Window part met. B over the window is 0.99972 to 0.99999 for the step 1 cell (step 1 sign-off) and 0.99933 to 0.99993 for the redrawn cell (repair sign-off). A sign-off run of an earlier drawing of the redrawn cell gave 1.0005 at the window top at tt, from the resistance of the X wiring, and the X-side input gates now sense X through a wire of their own. In step 2 B rose above 1 again after extraction (up to 1.0008 for ccii_neg) for two reasons found by removing the wiring resistance of one net at a time from the extracted netlists. Vias and contacts added to widen X had joined the sense wire to the X trunk away from the port, and the load current of the output stage returned partly through the tap ring, which carries the bodies of every device, and through the supply wiring of the input, tail and bias devices. The drawer now refuses a sense wire that meets its net away from the port, and the output, copy and mirror sources reach each supply port on a strap of their own. B is 0.99957 to 0.99999 for both cells over the window (step 2 sign-off). With the compensation off X (R19), B rose to 1.0000007 (ccii_pos) and 1.0000015 (ccii_neg) at VCM + 0.75 V at tt after extraction. Shorting the wiring of one net at a time traced it to the tail nets of the input pairs: the tail wire met the pair at an outer source strip, on the Y side, so the change of the tail current with Y split unevenly between the halves. The drawer now joins each tail device to the middle source strip of its pair by a wire of its own (terminated-position runs, R19 repair sign-off). Tran part open, step 4b. Tran part run in step 4b, not met. At full-scale input current the stopband cases give V1 distortion of -14 dB to -26 dB and V2 distortion of -4 dB to -17 dB over the corners, against the own rows' -40 dB (schematic sign-off, step 4b with bias generator). The highpass gain of this schematic peaks near 8.5 MHz (65 kOhm at tt) instead of settling at R4, so V1 leaves the window, and the filter falls into a rail-to-rail oscillation near 200 kHz that outlasts the input (schematic sign-off, step 4b). The cause is the conveyors' lag, the same open rows as under R16 and R18.
   * - R8
     - A start-up run proves nothing if the core also starts without its start-up branch.
     - medium
     - The supply ramps from 0 V over at least 100 us, and the start-up branch current after settling is a figure.
     - Fault startup_removed must fail the start-up row.
     - Built in step 4b. benches/startup.sp ramps VDD from 0 V over 100 us and reads the least output current and the start-up branch current over the last 50 us, with rows bias_startup_ib (9 uA to 11 uA) and bias_startup_branch (at most 1 uA) of the project's own configuration. The bias tests give 10.04 uA, 9.85 uA and 10.00 uA and 0.52 uA, 0.44 uA and 0.58 uA at tt, ss_cold_low and ff_hot_high. With the start-up branch removed the core stays off at ss_cold_low and ff_hot_high, so startup_removed fails bias_startup_ib (bias tests); the sign-off result is in the run schematic sign-off, step 4b with bias generator.
   * - R9
     - A boost capacitor charged from VDD puts the switch gate over 5.5 V, and the charge injection gives a pedestal over 2 mV.
     - medium
     - The boost level is about 3.0 V, and a half-size dummy switch (or bottom-plate sampling) cancels the injection.
     - Largest device voltage within 5.5 V over the whole transient at ff_hot_high with the top input.
     - Open, step 9.
   * - R10
     - TOML accepts nan, inf, zero and negative values, so a meaningless specification reaches the sizer and writes a netlist.
     - medium
     - The loader refuses nan, inf, and f0 or Q at or below zero, naming the field.
     - One refused specification per case in the loader's tests.
     - Done. ``samplechain.spec`` refuses an unknown key or table, a wrong type, nan, inf, f0 or Q at or below zero, a value outside its range, a device outside the four and a device in the wrong role, each with one line that names the file, the field and the rule. The tests hold one case per refusal class, and every ranged field just inside and just past both ends (specification tests). ``samplechain size`` exits with status 2 and one line on stderr (command-line tests).
   * - R11
     - With low passives at -40 °C, f0 leaves the +/-30 % stretch row.
     - medium
     - No fix is planned. The crossing is listed as a miss unless a capacitor trim is added.
     - The crossing study reports f0 at every crossing (pending row samplechain:study:crossings).
     - Open, step 7.
   * - R12
     - Sign-off refuses the switch configuration because none of its rows is binding.
     - high
     - The switch configuration adds binding rows of its own at the three corners: the largest device terminal voltage (at most 5.5 V) and the sampled hold noise (at most 100 uVrms).
     - signoff run on the switch configuration ends without the refusal.
     - Open, step 9.
   * - R13
     - At the C that the noise row needs, the bounding box exceeds 40,000 um2.
     - medium
     - C is capped by area near 13 pF (12 pF planned). The MIM array lies over the conveyors, and each conveyor has an area budget. The noise budget is given per corner, and the Z noise is cut at its source.
     - Row ccii_pos_area (sign-off's ccii_pos.area_um2, at most 4,500 um2), the noise model at the three corners against the noise bench, and the sizer's predicted bounding box against sign-off's area figure.
     - Open. The step 1 cell measures 17,603 um2 (step 1 sign-off), and the redrawn cell 4,847 um2 (repair sign-off) and 5,171 um2 with the 90 um PMOS devices that the gm/ID table gives (step 2 sign-off). ccii_neg measures 7,245 um2 against 5,500 um2 (step 2 sign-off); its transistor chains take about 3,800 um2 and its capacitor column about 2,000 um2. Both area rows stay in the pending list. Noise part done in step 4b: at C = 12 pF the schematic meets noise_lp at every corner with 11.6 % margin at ff_hot_high (figures under R4). The sizer predicts the bounding box from the drawn conveyors: 39,343 um2 against the 40,000 um2 limit, with the conveyors at 32,076 um2 of it (Biquad sizing, section Floorplan). Sign-off's area figure comes with the layout, step 6. With the compensation off X (R19) the cells measure 6,818 um2 and 11,622 um2, and the predicted bounding box is 56,397 um2 (R19 repair sign-off). The devices with their rings take 2,832 um2 and 4,306 um2, and the compensation capacitors 2,980 um2 and 5,392 um2 of plate, so neither area row can be met with capacitors that hold the overshoot row. Capacitors small enough to fit overshoot 15.7 % to 21.8 % (ccii_pos) and 85.7 % to 317 % (ccii_neg), and capacitors over the cell's own devices (3,836 um2 and 6,792 um2, X wiring runs) take the metal 3 that the MIM array needs. The array and the compensation capacitors of the five conveyors together need about 41,700 um2 of MIM plate, more than the 40,000 um2 row (ccii_pos datasheet, section Conveyed X capacitance and area).
   * - R14
     - The output conductance of an uncascoded Z copy adds HD2 at the lowpass node up to the thd_lp limit.
     - medium
     - Z copies and mirror outputs are cascoded. Rz of at least 5 MOhm at ff_hot_high is a sizing rule, and THD is budgeted per corner.
     - The sizer refuses an Rz under 5 MOhm (conveyor tests), the Rz row of the ccii bench at the three corners, and thd_lp at ff_hot_high.
     - Rz part met. Rows ccii_pos_rz and ccii_neg_rz (small-signal Z output resistance at both ends of the Z window, at least 5 MOhm) hold at every corner after extraction, least 71 MOhm and 69 MOhm at ff_hot_high (step 2 sign-off). The mirror outputs of ccii_neg are cascoded like the copies. thd_lp open, step 4b. thd_lp run in step 4b on the schematic with the bias generator: -46.8 dB at tt, -50.4 dB at ss_cold_low and -44.9 dB at ff_hot_high against -50 dB (schematic sign-off, step 4b with bias generator). HD2, the term that this finding budgets, is -62 dB to -64 dB over the corners. HD3 leads (-48.6 dB at tt), from odd-order errors of the followers at X0 and X4 at +/-30 uA, likely the crossover of the class-AB output stages (tran tests). thd_lp is open in the pending list.
   * - R15
     - The Z noise of the step 1 cell, flicker and mirror pairs included, puts the lowpass noise over 150 uVrms at ff_hot_high.
     - high
     - Binding row ccii_pos_z_noise (Z noise current from 1 kHz to 1 MHz, 13.3 kOhm at X, Z at VCM, at most 4.0 nArms). The NMOS gate area is a sizing variable, and the noise model gains flicker and mirror-pair terms.
     - ccii_pos_z_noise and ccii_neg_z_noise (the worst of the positions) at the three corners after extraction, with the spot densities at 1 kHz, 10 kHz, 100 kHz and 1 MHz printed. The noise model against the noise bench at the four frequencies in step 4b.
     - Row met for ccii_pos. The step 1 cell gives 3.45 to 4.50 nArms, 3.94 nArms at tt, and 22.1, 8.5, 4.3 and 3.4 pA/rtHz at tt (step 1 schematic, filter load). The redrawn cell gives 3.35 to 3.87 nArms after extraction, and 19.9, 7.6, 3.8 and 3.1 pA/rtHz at tt (repair sign-off). The folded NMOS sources run at a lower gm/ID (W = 8 um, L = 3 um), and the input tails run at 6 uA. ccii_pos gives 3.38 to 3.89 nArms (step 2 sign-off). The ccii_neg row is not met and is in the pending list: 4.28 to 4.62 nArms (step 2 sign-off), because the two mirrors add four devices at the output quiescent current. Four changes were simulated (ccii_neg attempts): more NMOS gate area cuts the flicker part (3.99 to 4.46 nArms with larger mirrors, 3.83 to 4.29 nArms with a larger input pair as well, whose overshoot reaches 12.2 %), and only a lower output current cuts the white part (3.51 to 4.02 nArms), which breaks the overshoot row (up to 20.5 %). The noise model, step 4b. Noise model done in step 4b (figures under R4). Flicker takes about a third of the power at tt, and the largest terms are the output, copy and mirror groups of CCII3 at about 51 uV each at tt (Lowpass noise). With the cells compensated off X (R19), the lowpass noise is 120.7 to 148.7 uVrms, 148.7 at ff_hot_high, where the filter's Q is 1.23 (R19 repair sign-off). The row is met on the schematic at the three corners, and the 10 % margin is not; with the extracted conveyors the row is missed at ff_hot_high. ccii_pos gives 3.20 to 3.89 nArms and ccii_neg 4.01 to 4.63 nArms.
   * - R16
     - A 1 pF switch load inside the follower loop forces a compensation that spreads Q over the corners.
     - high
     - Each conveyor is sized for its load inside the loop, which is its resistor and 0.3 pF. The sample-and-hold gets its own buffer from V3. The bandwidth target becomes a phase lag of at most 2 degrees at 1 MHz.
     - Binding rows ccii_pos_lag and ccii_neg_lag (lag of Vx/Vy at 1 MHz from the complex ac response, the worst of the positions, at most 2 degrees) with the overshoot rows at the three corners after extraction. Sample-and-hold benches driven through the buffer in step 9.
     - Not met, in the pending list with its best figure. The step 1 cell lags 8.7 to 11.1 degrees (step 1 schematic, filter load). The redrawn cell lags 11.8 to 18.0 degrees after extraction (repair sign-off) with the overshoot row met. Three other compensations were simulated (compensation attempts). The two that reach 1.7 to 3.5 degrees oscillate, because the output stage at about 5 uA puts the second pole near 20 MHz. At the position loads ccii_pos lags 11.8 to 18.0 degrees and ccii_neg 13.9 to 23.6 degrees (step 2 sign-off), both in the pending list.
   * - R17
     - Raising the output current to stabilise a 1 pF load breaks the current row, the supply budget and the noise row.
     - high
     - The output current is raised only with the 1 pF out of the loop. The sizer evaluates the noise model, the conveyor current rows and the supply budget at the output current it picks, and refuses a failing design, naming the row.
     - ccii_pos_iq (at most 40 uA at tt) and ccii_neg_iq (at most 45 uA at tt) with the lag, overshoot and Z noise rows. One refused case per budget in the sizer's tests.
     - Current row met for ccii_pos together with the overshoot and Z noise rows, but not with the lag row (R16). The step 1 cell draws 34.4 uA at tt (step 1 sign-off), and the redrawn cell 30.8 uA at tt (repair sign-off). ccii_pos draws 31.1 uA and ccii_neg 41.6 uA at tt (step 2 sign-off). The conveyor sizer refuses a cell that misses a row not listed as open (conveyor tests). Budget refusals of the filter open, step 4b. Filter part done in step 4b. The biquad sizer refuses a design whose predicted supply current exceeds the filter's 360 uA at any corner (row idd) or whose noise model exceeds 150 uVrms at any corner (row noise_lp), each with a case just inside and just past the limit in the biquad tests. The conveyor rows are refused by the conveyor sizer as before. The biquad sizer also refuses a conveyor cell whose K at 10 kHz leaves the rows ccii_pos_k and ccii_neg_k or has the wrong sign, with a case just inside and just past each limit (biquad tests). The fault k2_mirror_halved, whose halved Z copies give K = 0.536, is caught by this refusal (schematic sign-off, step 4b with bias generator).
   * - R18
     - A one-pole conveyor model predicts less than half the f0 shift of the step 1 cells, so a sizer that centres it lands outside f0_tt.
     - high
     - The sizer runs the ac bench at tt on the sized netlist and adjusts the R1 and R3 unit value and the R2 and R4 unit count until f0 is within 1 % and Q within 2 %.
     - The model's prediction within 2 % of ngspice at tt, beside the 10 % prediction proof, and f0_tt after extraction.
     - Done at schematic level. On the Miller cells the bandpass figures missed. The sympy model of step 3 carries one pole per follower, taken from the lag at 1 MHz of each position. The direction of the shift depends on the conveyor: a 30 MHz pole raises f0 and lowers Q at CCII1, raises f0 only at CCII2 and raises Q only at CCII3 and CCII4 (symbolic model tests). With the lags of the schematic at tt (11.6 to 18.3 degrees) alone the model gives 1.281 MHz and Q = 2.28, and with every figure 1.0893 MHz and Q = 0.7814 (sizing, step 3). At tt the one-pole model is 8.5 % low in f0 against the ac bench. The sizer therefore takes each conveyor's measured terminal matrix into the same network, which is within 1.4 % in f0 and 1.9 % in Q of the lowpass fit at every corner and within 2 % at tt (prediction tests). The closed loop corrects the design on that model and then on the ac bench at tt, and lands the lowpass fit at 1.0000 MHz and Q = 0.7136 in two ac runs (biquad netlist header), with each conveyor's matrix measured at the bias generator's output current. The bandpass carries a second hump near 6 MHz, set by the conveyors' inductive X impedance and current peaking (their open lag rows), so the bandpass peak sits at 0.884 MHz and has no single -3 dB width at tt. f0_tt and the Q rows on the schematic are open in the pending list (schematic sign-off, step 4b with bias generator). With the cells compensated off X (R19) the bandpass has a single peak, and the loop steers on it, with half steps because each follower's lag grows as its load resistor falls. It lands 0.9913 MHz and Q = 0.7031 at tt in one ac run (biquad netlist header), and f0_tt is met on the schematic (R19 repair sign-off). The Q rows stay open. With the cells compensated off X and the committed biquad (R1 = R3 = 12, R2 = R4 = 23 units), the model with measured matrices is within 1.01 % of the ac bench at tt in all four figures and within 1.48 % at every corner (bandpass Q at ff_hot_high), and its shift for the buffer is within 0.2 % of the bench's +4.00 % in f0 and -0.83 % in Q. The prediction tests had sized the first guess of eqs. (9) to (11) in place of the committed design, and now read the committed netlist (model re-measure run). The one-pole model's shift stays a listed miss.
   * - R19
     - The Miller capacitors on X draw their current through the output devices, so the Z copies convey 2.4 pF to 3.7 pF, and each integrator becomes 1/(s R C) + Cx/C.
     - high
     - No capacitor on X. The follower is compensated at internal nodes only, and the conveyed Cx of each cell is a row of at most 0.12 pF.
     - Own rows ccii_pos_cx and ccii_neg_cx, Im((Iz - K Iload) / (K Vx)) / omega at 1 MHz at every position of the step benches, the worst position, at the three corners after extraction. The behavioural conveyor with a known Cx, 1 pF added on X of a copy of each committed cell, unequal positions in both orders, a case just past 0.12 pF and missing or garbled bench output (conveyor tests).
     - Fix built, rows open after extraction. Both cells have no capacitor on X. Each output gate returns to its rail through a MIM capacitor (ccii_pos 48 um and 26 um, ccii_neg 64 um and 36 um), and the biquad terminates X4 and X0 and carries a lead capacitor across R3 (Biquad sizing, section Terminations and lead capacitor). Cx is 0.078 pF to 0.082 pF in the schematic and 0.161 pF to 0.168 pF (ccii_pos) and 0.167 pF to 0.172 pF (ccii_neg) after extraction, where the X net carries about 60 fF of wiring (R19 repair sign-off). The drawer now widens the supplies alone, and Cx is 0.153 pF to 0.160 pF (ccii_pos) and 0.156 pF to 0.162 pF (ccii_neg) (supplies-widened sign-off). With the slew boost in both cells Cx is 0.140 pF to 0.147 pF (ccii_pos) and 0.161 pF to 0.166 pF (ccii_neg), and the lag 14.7 to 22.7 degrees and 11.1 to 17.7 degrees (slew-boost sign-off). Without the wiring capacitance of X the extracted cells give 0.089 pF to 0.096 pF (X capacitance strip), and of three drawings tried the best reaches 0.142 pF to 0.149 pF (X wiring runs, ccii_pos datasheet, section Conveyed X capacitance and area), so both cx rows stay in the pending list. After extraction ccii_pos overshoots 0 % to 2.65 %, and ccii_neg 5.0 % at most at X1 and X3 and 17.1 % to 24.9 % at the input buffer position X0, whose termination of twice R3 the noise row sets, so ccii_neg_overshoot stays open. The lag is 15.1 to 23.0 degrees (ccii_pos, set by the terminated X4) and 11.1 to 17.6 degrees (ccii_neg) after extraction, and no compensation at internal nodes tried reaches 2 degrees (ccii_pos datasheet, section Compensation off X, with the attempts in ``cells/attempts``). The earlier candidates and studies: ccii_pos_rail and ccii_neg_rail (rail-capacitor attempts and rail-capacitor sign-off), the terminations, larger capacitors and a feed-forward capacitor (terminated-position runs, terminated biquad probes, terminated biquad scan). The 1 pF test now passes for ccii_neg, whose Miller current had made it a listed miss, and is a listed miss for ccii_pos, where 1 pF on X reads 1.073 pF at X4 and 1.026 pF at X2.
   * - R20
     - The follower lag makes the highpass peak, and after a full-scale stopband input the filter falls into a rail-to-rail oscillation near 200 kHz.
     - high
     - The lag rows stay binding, and the content between the harmonics after the stopband input is a binding row of its own.
     - The stopband rows at the three corners after the conveyor repair. The silence rows stopband_*_silence hold the greatest departure of V1, V2 and LP from their quiescent levels, against VCM, from 5 us to 25 us after a 10 us full-scale burst, at most 5 mV (40 dB under the 0.5 V full-scale peak of LP). A planted rail-to-rail 200 kHz waveform through the post script fails all six (spectrum tests).
     - Open, filter repair. The stopband rows and their content between the harmonics fail in the pending list (schematic sign-off, conveyed Cx rows). Without a capacitor on X the lag is no longer masked by the conveyed Cx. With 9.6, 7.9 and 17.9 degrees at X2, X3 and X4 at tt, the biquad's Q at R1/R2 = 0.706 is 1.4 to 1.9 where the ideal response gives 0.706, and its lowpass fit sits 17 % to 41 % below its bandpass peak (terminated biquad scan). The committed biquad terminates X4 and X0 and carries a lead capacitor across R3 (R19). Its highpass still peaks 3.9 dB to 5.2 dB over its 1 MHz level, between 1.5 MHz and 4.1 MHz. At full scale the distortion of V1 at 1.9 MHz is -12.2 to -9.7 dB, and the content between the harmonics is +16.8 to +32.5 dB at 1.9 MHz and -36.5 to -17.4 dB at 5 MHz (R19 repair sign-off). The bandpass Q is 0.622 to 1.233 over the corners. The loop gain of each follower at the filter's own f0 follows gm_in gm_out R^2, which falls from ss_cold_low to ff_hot_high at a fixed 10 uA bias, while the lead of C3 at f0 stays fixed (Biquad sizing, section Q over the corners). Three lead units and RT4 of twice R3 give 1.396 and 1.322 at ff_hot_high, and the constant-gm core in place of the bias generator 0.615 to 0.688 (Q attempt runs), but its output then misses bias_startup_ib and the idd and noise rows (beta-multiplier spec run). q_corners, q_mismatch and thd_lp stay open. The stopband bench ends each frequency with a 10 us full-scale burst and 25 us of silence. Before the slew boost the filter kept oscillating after the 1.9 MHz burst, and V1, V2 and LP departed up to 1.65 V from their quiescent levels in the window. With the slew boost in both cells (ccii_pos datasheet, section Slew boost) the six silence rows are met at every corner, with at most 7.0 uV. The distortion of V1 at 1.9 MHz is then -15.0 to -9.5 dB, and the content between the harmonics -36.3 to +2.6 dB at 1.9 MHz and -39.5 to +10.9 dB at 5 MHz (slew-boost sign-off).
   * - R21
     - No row holds the filter's rejection, so a filter that stops rejecting above f0 failed only as "no single -3 dB width".
     - medium
     - Own row lp_reject, the lowpass gain at five times the corner's own f0 relative to DC, at most -26 dB at every corner.
     - The ac post script's figure on a hand-computed second-order response within 0.1 dB, and a first-order response through it must miss the row.
     - Row built, open on the schematic. The ac post script prints lp_reject_db, the lowpass at five times the corner's bandpass peak, interpolated in dB against log frequency, relative to its gain at 10 kHz. On the schematic it gives -30.1 dB at tt, -25.4 dB at ss_cold_low and -37.3 dB at ff_hot_high (lp_reject sign-off), so lp_reject/schematic is in the pending list. At ss_cold_low five times f0 is 3.7 MHz, where the lowpass lies 2.7 dB above the second-order response of that corner's f0 and Q. A hand-computed second-order response gives -27.97 dB, a first-order one -14.15 dB, and responses of -25.9 dB and -26.1 dB fall on either side of the limit (measure tests). With the Miller cells the lowpass was 14.8 dB under its DC gain at 5 MHz at tt.
   * - S1
     - An overloaded filter drives the switch input toward VDD, where the boosted gate exceeds 5.5 V, outside the input range of the planned stress row.
     - high
     - The boosted gate is held within 5.5 V above the substrate for any switch input from VSS to VDD.
     - Own binding row of the largest device voltage, with the stress bench sweeping the input from VSS to VDD at 3.6 V and through a clocked power-up.
     - Not built, step 9. The rule stands in the reason of the pending row samplechain:cell:sample_hold.
   * - S2
     - A full-scale stopband signal can clip V1 or a Z copy inside a filter whose rows all pass.
     - medium
     - K is measured at +/-55 uA across the Z window. In step 1 the output and copy cascodes were drawn at L = 3 um, because at L = 2 um impact ionization took K out of its limits at ff_hot_high in the schematic of that cell. The repair shortens them (L = 2 um NMOS, 1 um PMOS) for speed, and K holds at the new sizes. The copies keep their saturation voltage within 55 % of the headroom per device at ss_cold_low. V1 and V2 distortion becomes a row at 1.9 MHz and 5 MHz.
     - Rows ccii_pos_k_55_min, ccii_pos_k_55_max, ccii_neg_k_55_min and ccii_neg_k_55_max at the three corners after extraction, and own stopband rows (at most -40 dB) at the three corners.
     - K rows met, 0.9940 to 1.0021 for the step 1 cell (step 1 sign-off), 0.99336 to 1.0030 for the redrawn cell (repair sign-off), and 0.9960 to 1.0021 for ccii_pos and 0.9986 to 1.0056 for ccii_neg (step 2 sign-off). Stopband rows open, step 4b. Stopband cases built in step 4b (figures under R7): the rows are not met, and the full-scale input drives the filter into a sustained oscillation.
   * - S3
     - The follower's overshoot was measured without the sample-and-hold's 1 pF on X4.
     - high
     - The load at X4 changed. The sample-and-hold is driven by its own buffer from V3, because a 1 pF load inside the loop cannot be compensated without spreading Q (finding R16). The stretch row ccii_pos_overshoot_1p with 1 pF is replaced by the binding row ccii_pos_overshoot with R1 and 0.3 pF.
     - ccii_pos_overshoot at the three corners after extraction (figures under R5), and the sample-and-hold benches driven through the buffer from the transistor-level filter in step 9.
     - Fixed for ccii_pos. With 1 pF the step 1 cell overshoots 41 % to 52 % (step 1 schematic, 1 pF) and 43 % to 57 % (step 1 sign-off). With its load inside the loop the redrawn cell overshoots 0.5 % to 5.6 % (repair sign-off). The buffer of the sample-and-hold is not built yet, step 9.
   * - P1
     - After power-up or a large input the biquad can fall into a lasting rail-to-rail oscillation.
     - high
     - A slew boost in both conveyors drives both output gates once the sense pair carries 57 % of its tail, its pull side lifted off VSS at rest (ccii_pos datasheet, section Slew boost).
     - Rows powerup_settle and powerup_idd; the power-up bench with the extracted conveyors (extracted crossing runs).
     - Fixed for the runs made. Met on the schematic at the three corners (threshold sign-off) and with the extracted conveyors at every crossing run (Biquad sizing, section Crossings); pending until the biquad layout exists.
   * - P2
     - A burst of half the full-scale input current at 0.99 MHz starts the power-up oscillation, at tt with the extracted conveyors.
     - high
     - The slew boost of P1.
     - Row inband_settle; the in-band bench with the extracted conveyors (extracted crossing runs).
     - Fixed for the runs made. Met on the schematic at the three corners (threshold sign-off) and with the extracted conveyors at every crossing run (Biquad sizing, section Crossings); pending until the biquad layout exists.
   * - P3
     - The filter does not follow a half-scale tone at 0.99 MHz.
     - high
     - None yet. The followers' lag turns half-scale swing into errors beyond their input pairs' linear range.
     - Rows inband_follow_lp, _bp and _hp (threshold sign-off, extracted crossing runs).
     - Open. HP fails on the schematic at tt and ss_cold_low, and extracted at ten of eleven crossings.
   * - P4
     - The slew boost seemed to widen the spread of Q under mismatch.
     - medium
     - None: the boost's devices shift the netlist-order draws; other draws spread alike.
     - Row q_mismatch (mismatch draw runs).
     - Open, with q_corners.
   * - P5
     - A mismatched die's boost conducts at rest (extracted sample 1: Q 0.398).
     - medium
     - None: matching the pairs enough raised Cx by 15 % and noise_lp over its row.
     - Row boost_rest (extracted mismatch runs).
     - Open: two extracted samples miss.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 20 26 40 14

   * - run
     - command
     - cell and load
     - corners
   * - step 1 sign-off
     - ``signoff run`` on the biquad configuration
     - step 1 ccii_pos after R+C extraction, overshoot with R1 and 1 pF at X
     - tt, ss_cold_low, ff_hot_high
   * - step 1 schematic, 1 pF
     - ``signoff sim`` of the ccii bench with ``--schematic``
     - step 1 netlist, R1 and 1 pF at X
     - tt, ss_cold_low, ff_hot_high
   * - step 1 schematic, filter load
     - ``signoff sim`` of the ccii bench with ``--schematic``
     - step 1 netlist with the loads of the repair, R1 and 0.3 pF at X, and R1 at X with Z at VCM for the noise
     - tt, ss_cold_low, ff_hot_high
   * - sizer, step 1
     - the conveyor sizer's own ngspice run
     - step 1 netlist, least Rz printed in the netlist header
     - ff_hot_high
   * - repair sign-off
     - ``signoff run`` on the biquad configuration
     - redrawn ccii_pos after R+C extraction with the loads of the repair
     - tt, ss_cold_low, ff_hot_high
   * - compensation attempts
     - ``python3 -m samplechain.conveyor --characterise`` on each netlist of ``cells/attempts`` and on the cell
     - schematic, the loads of the repair
     - tt, ss_cold_low, ff_hot_high
   * - step 2 sign-off
     - ``signoff run`` on the biquad configuration
     - ccii_pos and ccii_neg after R+C extraction, each at the loads of its filter positions
     - tt, ss_cold_low, ff_hot_high
   * - ccii_neg attempts
     - ``python3 -m samplechain.conveyor --characterise`` on each ``ccii_neg_*`` netlist of ``cells/attempts`` and on the cell
     - schematic, the loads of the ccii_neg positions
     - tt, ss_cold_low, ff_hot_high
   * - sizing, step 3
     - ``samplechain size specs/biquad_class1a.toml`` and the sympy model with one group of conveyor figures at a time (Biquad sizing, section Sized design)
     - the sympy model with the schematic figures at tt of both conveyors
     - tt
   * - prediction tests
     - ``pytest tests/test_prediction.py``, the ac bench against the model with measured conveyor matrices and the one-pole model (Prediction from measured conveyor matrices, section Accuracy)
     - the biquad of eqs. (9) to (11) on the schematic, with and without the input buffer
     - tt, ss_cold_low, ff_hot_high
   * - schematic sign-off, step 4a
     - ``signoff run`` on the biquad configuration, rows f0_tt, q_corners, q_mismatch and idd on the schematic
     - the closed-loop biquad netlist with the committed conveyor netlists
     - tt, ss_cold_low, ff_hot_high, and 30 mismatch samples at tt
   * - noise tests
     - ``pytest tests/test_noise.py``, the noise model against ngspice's per-source contributions of the noise bench
     - the closed-loop biquad netlist on the schematic
     - tt, ff_hot_high (the bench at every corner)
   * - tran tests
     - ``pytest tests/test_tran.py`` and ``signoff sim`` of the tran and stopband benches, with ngspice's ``fourier`` on the same runs
     - the closed-loop biquad netlist on the schematic
     - tt, ss_cold_low, ff_hot_high
   * - schematic sign-off, step 4b
     - ``signoff run`` on the biquad configuration with the noise, tran and stopband benches
     - the closed-loop biquad netlist with the committed conveyor netlists
     - tt, ss_cold_low, ff_hot_high
   * - bias tests
     - ``pytest tests/test_bias.py``, the op and start-up benches of both cores and the biquad's op bench with each core as its bias generator
     - cells/bias_gen.spice and the beta multiplier attempt, schematic
     - tt, ss_cold_low, ff_hot_high
   * - schematic sign-off, step 4b with bias generator
     - ``signoff run`` on the biquad configuration with the start-up bench, its rows and the fault startup_removed
     - the closed-loop biquad netlist with its own bias generator and the committed conveyor netlists
     - tt, ss_cold_low, ff_hot_high, and 30 mismatch samples at tt
   * - ccii_neg extracted compensation
     - the step bench of ccii_neg on the extracted netlists of an earlier drawing and of the signed-off drawing, with the Miller capacitors and triode lengths changed in the netlist
     - R+C extraction, the loads of the ccii_neg positions
     - tt, ss_cold_low, ff_hot_high
   * - rail-capacitor attempts
     - ``python3 -m samplechain.conveyor --characterise`` on each ``*_rail*`` and ``*_half_output`` netlist of ``cells/attempts``
     - schematic, the loads of the positions of each cell
     - tt, ss_cold_low, ff_hot_high
   * - rail-capacitor sign-off
     - ``signoff run`` on the biquad configuration with ccii_pos_rail and ccii_neg_rail as the committed cells and the biquad closed on them (a working tree that was not committed)
     - both candidates after R+C extraction, and their biquad on the schematic
     - tt, ss_cold_low, ff_hot_high, and 30 mismatch samples at tt
   * - rail-capacitor biquad runs
     - copies of the tran deck of that run at tt, with a 1 nA sine in place of the full-scale one and with ideal 13.26 kOhm resistors from X4 and X0 to VCM added, and the ac bench on the same netlist
     - the biquad closed on ccii_pos_rail and ccii_neg_rail, schematic
     - tt
   * - terminated-position runs
     - ccii_pos_rail_large and ccii_neg_rail drawn by ``python3 -m samplechain.layout.cell`` and extracted by ``signoff run --only drc,lvs,pex`` in the working tree of the repair, then the dc, step and noise benches of that tree (13.26 kOhm from X4 and from X0 to VCM in the step benches) on the extracted netlists
     - both cells after R+C extraction, the loads of their positions with the terminations; the step bench of ccii_neg was stopped after two hours without a result
     - tt, ss_cold_low, ff_hot_high
   * - terminated biquad probes
     - an ac run from 10 kHz to 30 MHz and a 12 us transient after a 2 uA, 1 us input pulse, on the biquad netlist of the Miller cells with ccii_pos_rail_large and ccii_neg_rail in place of those cells, and with ideal terminations or snubbers at X4 and X0 and an ideal capacitor across R3 added; the capacitor also on netlists of the repair's generator for R1 = R3 of 13.26 and 16 kOhm and 17, 22 and 26 units of R2
     - biquad, schematic
     - tt, ss_cold_low, ff_hot_high
   * - terminated biquad scan
     - the sizer's ``ac_response`` in the working tree of the repair, with RT0 and RT4 at R3's value, for R1 = R3 = 12 units of a unit set for 13.26, 16 and 20 kOhm and R2 = R4 for R1/R2 of 0.706, 0.545, 0.462 and 0.400, and the closed loop ``python3 -m samplechain.biquad`` in the same tree, then steering on the lowpass fit; the scan once more with an ideal 1 pF from Y to FP1 in both cells
     - biquad with RT0 and RT4, schematic
     - tt
   * - R19 repair sign-off
     - ``signoff run`` on the biquad configuration with the cells compensated off X, the tail joint at the middle strip, and the biquad with its terminations and lead capacitor closed on them (the commit that lands the repair of R19)
     - both cells after R+C extraction, and the biquad on the schematic
     - tt, ss_cold_low, ff_hot_high, and 30 mismatch samples at tt
   * - supplies-widened sign-off
     - ``signoff run`` on the biquad configuration with the drawer that widens only the supplies (the commit that lands it)
     - both cells after R+C extraction, and the biquad on the schematic
     - tt, ss_cold_low, ff_hot_high, and 30 mismatch samples at tt
   * - lp_reject sign-off
     - ``signoff run --only spec`` on the biquad configuration with the row lp_reject, in a working tree at the commit of the R19 repair drawing
     - the committed biquad on the schematic, the conveyors after R+C extraction
     - tt, ss_cold_low, ff_hot_high, and 30 mismatch samples at tt
   * - ac probe from 1 Hz
     - a copy of the ac bench swept from 1 Hz to 100 kHz
     - the committed biquad, schematic
     - tt, ss_cold_low, ff_hot_high
   * - capacitance search runs
     - ``biquad.choose_units`` with the conveyor budgets on the committed specification without capacitance and on ``tests/cases/biquad_700k_q06.toml``, and ``python3 -m samplechain.biquad`` on the former with ``--gds build/gds``
     - biquad, noise model on the model-corrected design of each count
     - tt, ss_cold_low, ff_hot_high
   * - stopband silence run
     - ``signoff run --only spec`` on the biquad configuration with the burst and silence runs of the stopband bench, in a working tree at the commit of the R19 repair drawing
     - the committed biquad, schematic
     - tt, ss_cold_low, ff_hot_high
   * - model re-measure run
     - ``pytest -s tests/test_prediction.py`` with the design fixture reading ``cells/biquad_class1a.spice`` (the commit that adds that fixture)
     - biquad with the committed cells, schematic, and the model with measured matrices
     - tt, ss_cold_low, ff_hot_high
   * - Q attempt runs
     - an ac run from 10 kHz to 30 MHz of the biquad netlist with the committed cells, bandpass Q from the -3 dB points, on ``cells/biquad_class1a.spice``, ``cells/attempts/biquad_lead3.spice`` and ``cells/attempts/biquad_rt4_double.spice``, and on the committed biquad with ``cells/attempts/bias_gen_beta_multiplier.spice`` as its bias generator, and on the biquad that ``python3 -m samplechain.biquad`` writes for the committed specification with 15 pF, alone and with the constant-gm core; the two biquad attempts written by ``python3 -m samplechain.biquad`` in working trees with the change named in their first lines
     - biquad, schematic
     - tt, ss_cold_low, ff_hot_high
   * - beta-multiplier spec run
     - ``signoff run --only spec`` on the biquad configuration in a working tree at the commit of the supplies-widened sign-off, with ``cells/attempts/bias_gen_beta_multiplier.spice`` copied over ``cells/bias_gen.spice``
     - both cells after R+C extraction, and the biquad on the schematic
     - tt, ss_cold_low, ff_hot_high, and 30 mismatch samples at tt
   * - X capacitance strip
     - the step bench of each cell on its extracted netlist of the supplies-widened sign-off, with every extracted capacitor at the X net removed
     - both cells after R+C extraction, the loads of their positions
     - tt, ss_cold_low, ff_hot_high
   * - X wiring runs
     - the drawer with ``cells/attempts/layout_x_first.patch``, ``layout_x_facing.patch`` or ``layout_caps_over.patch`` applied in a working tree (the last once with X widened as in the R19 repair and once without), both cells drawn by ``python3 -m samplechain.layout.cell``, extracted by ``signoff run --only drc,lvs,pex``, then the step bench with the KLU solver on the extracted netlists, and the dc and noise benches for the capacitors over the devices with X widened
     - both cells after R+C extraction, the loads of their positions
     - tt, ss_cold_low, ff_hot_high
   * - schematic sign-off, conveyed Cx rows
     - ``signoff run`` on the biquad configuration with the rows ccii_pos_cx and ccii_neg_cx
     - the committed Miller cells after R+C extraction, and the committed biquad on the schematic
     - tt, ss_cold_low, ff_hot_high, and 30 mismatch samples at tt
   * - slew-boost cell runs
     - own decks: a dc sweep of X from 1.3 V to 1.7 V by a voltage source with Y at 1.5 V, reading the current of each rectifier diode, and an operating point with X loaded by 13.26 kOhm to VCM, reading VSN, RPX, MPVI and the boost outputs; and the dc bench on the same cell with MND, MNBP and MNBN returned to VSS, with the boost outputs 10 um and 15 um wide, and with MNTH and MPTH at 1.15 um and 2.3 um wide
     - the committed ccii_pos schematic
     - tt, ss_cold_low, ff_hot_high
   * - slew-boost sign-off
     - ``signoff run`` on the biquad configuration, and ``signoff sim --schematic`` of the bench inband, in the working tree of the commit that adds the slew boost
     - both cells after R+C extraction, the biquad on the schematic
     - tt, ss_cold_low, ff_hot_high, and 30 mismatch samples at tt
   * - extracted crossing runs
     - the power-up bench with one ramp in each deck (1 us with VCM rising, 100 us with VCM present first) and the in-band bench with its ac analysis at 0.99 MHz, as own decks with the KLU solver, both conveyors extracted by ``signoff run --only drc,lvs,pex`` (Magic R+C), the bias generator and the biquad on the schematic; at tt also the in-band bench with every wiring resistor of the extracted cells set to 0.01 Ohm, and with the follower errors X - Y written out
     - the committed cells and biquad
     - the six crossings of Biquad sizing, section Crossings, for every bench, and the crossings listed after its table for the 1 us ramp and the in-band bench
   * - threshold cell runs
     - own decks: a dc sweep of X from 1.3 V to 1.7 V by a voltage source with Y at 1.5 V, reading the current of each rectifier diode, and an operating point with X loaded by 13.26 kOhm to VCM, reading RPX, VSN, RX, MPVI and the boost outputs
     - the committed ccii_pos schematic
     - tt, ss_cold_low, ff_hot_high
   * - threshold sign-off
     - ``signoff run`` on the biquad configuration, in the working tree of the commit that sets the boost threshold at 57 %
     - both cells after R+C extraction, the biquad on the schematic
     - tt, ss_cold_low, ff_hot_high, and 30 mismatch samples at tt
   * - boost mismatch runs
     - ``signoff sim --schematic --samples 30`` of own decks: the dc sweep of the threshold cell runs, reading where each rectifier diode reaches 4 nA, and the biquad's operating point, reading RPX, VSN and RX of each conveyor
     - the committed cells and biquad, and the sizes tried in the commit that adds the row boost_rest
     - 30 mismatch samples at tt
   * - extracted mismatch runs
     - ``make extracted-mismatch``
     - both committed cells after R+C extraction in the biquad schematic
     - tt, and 30 mismatch samples at tt
   * - sense-pair attempt
     - in a working tree with four times wider sense pairs, 4 um long MNTS, MNTH and MNS1 and the biquad closed again on them: ``signoff run`` on the biquad configuration, stopped before the benches ccii_neg_step, stopband, powerup and inband, and ccii_neg_noise at ff_hot_high, had run; the ac bench of ``make extracted-mismatch``, stopped after eight samples; the 1 us power-up ramp with VCM rising at ss, -40 °C, 3.0 V with low passives, as in the extracted crossing runs
     - both cells after R+C extraction, the biquad on the schematic
     - tt, ss_cold_low, ff_hot_high; extracted, tt and samples 1 to 8
   * - boost-rest sign-off
     - ``signoff run`` on the biquad configuration by ``.ci/run`` in a clean clone of the commit that adds the row boost_rest
     - both cells after R+C extraction, the biquad on the schematic
     - tt, ss_cold_low, ff_hot_high, and 30 mismatch samples at tt
   * - mismatch draw runs
     - ``signoff sim --schematic --samples 30`` of the bench ac, with the default draw and ``--seed`` 1, 2 and 3, in configurations that name other cell files
     - the cells and biquad of the slew-boost commit; the same with the boost outputs' drains on their own source rails; the cells and biquad of the commit before the slew boost
     - tt
