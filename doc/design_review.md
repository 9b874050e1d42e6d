# Design review

Every finding of the "samplechain-sizer design review" (sections "Ordinary operation", "Limits, errors and mode changes" and "Budgets") and every case of the second review of the plan is listed below with the test or sign-off row that holds it and its state.

| id | finding | held by | state |
|---|---|---|---|
| R1 | The sensor's 1 pF on X1 is conveyed to V1 and shifts f0 and Q | ac run without the input buffer against the sympy model's shift, 1 pF sensor in every bench | open, step 4a (model part step 3) |
| R2 | R and C units drawn from sheet values miss the head and perimeter terms | one R and one C unit of the sizer against an ngspice operating point within 0.5 % | open, step 3 |
| R3 | Conveyor Cx is conveyed to the integrator nodes and lowers f0 | Cx row of the ccii bench, prediction test with Cx included | open, step 2 |
| R4 | Z copy and mirror noise was missing from the noise budget | noise model against the noise bench, term by term within 20 % | open, step 4b |
| R5 | The follower can ring with the real load at X1 | overshoot row of the ccii bench at every corner, at most 10 % | open, step 2 |
| R6 | Supply current spreads toward ff_hot_high and fails idd | predicted current against the op bench within 10 % at every corner | open, steps 4a and 4b |
| R7 | V1 and V2 swing beyond the input window of an NMOS pair at ss_cold_low | rows ccii_pos_b_low and ccii_pos_b_high (complementary input pair, B at VCM +/- 0.75 V at every corner after extraction), stopband tran cases at 1.9 MHz and 5 MHz | window part built in step 1, tran part step 4b |
| R8 | A start-up run proves nothing without a negative control | start-up fault with the branch removed must fail the start-up check | open, step 4b |
| R9 | A VDD-charged boost overstresses the switch gate and the pedestal is too large | largest device voltage within 5.5 V over the transient at ff_hot_high, top input | open, step 9 |
| R10 | TOML accepts nan, inf, zero and negative values | one refused specification per case in the loader test | open, step 3 |
| R11 | f0 leaves the stretch row at the low-passive cold crossing | crossing study reporting f0 at every crossing | open, step 7 |
| R12 | Sign-off refuses the switch configuration without a binding row | own binding rows in signoff/sample_hold.toml, sign-off ends without the refusal | open, step 9 |
| R13 | Area caps C below what the noise row needs | noise model at every corner against the noise bench, predicted bounding box against the area figure | open, steps 4b and 6 |
| R14 | Z output conductance adds HD2 at the lowpass node | the sizer refuses a Z output resistance under 5 MOhm at ff_hot_high (test_conveyor), Rz row of the ccii bench at every corner, thd_lp at ff_hot_high | sizing part built in step 1 (Z copies at L = 2 um with cascodes at L = 3 um), Rz row step 2 |
| S1 | An overloaded X4 pushes the boosted gate over 5.5 V | rule in the reason of the pending row samplechain:cell:sample_hold; a row of its own is added with the switch configuration, because the locked pending list has none | not built, step 9 |
| S2 | A stopband interferer can clip V1 inside a signed-off filter | rows ccii_pos_k_55_min and ccii_pos_k_55_max (K at +/-55 uA across the Z window), stopband distortion rows | K rows built and met in step 1, distortion rows step 4b |
| S3 | The follower's overshoot is measured without the sample-and-hold load | stretch row ccii_pos_overshoot_1p (R1 and 1 pF at X) | open: built in step 1 and missed (43 % to 57 % after extraction), compensation redesign in step 2 |
