Second review of the plan
=========================

The second review of the plan looked at three cases in which the filter and the sample-and-hold meet at their limits. Each case is given below with the handling planned for it. Measured results will be added as the rows are built.

S1. Boosted gate at overload
----------------------------

The bootstrap capacitor is charged to about 3.0 V, which keeps the switch gate within the 5.5 V rating for inputs inside the full-scale swing. An overloaded filter can still drive X4 close to the supply. With VDD at 3.6 V and X4 near 3.5 V, the boosted gate reaches about 6.5 V and the thick-oxide rating is exceeded. The planned stress row drives the switch only up to VCM + 0.5 V and therefore never sees this case.

The sample-and-hold switch is not built yet, so the case is still open. Its stress bench must sweep the switch input from VSS to VDD at 3.6 V, clocked power-up included, and the boosted gate must stay within 5.5 V above the substrate for any of these inputs. This rule is recorded in the reason of the pending row ``samplechain:cell:sample_hold``. A pending row of its own, such as ``sample_hold:spec:sh_stress_overload``, cannot be added yet, because the locked pending list holds no such row and ``signoff run`` fails on a pending row outside it. The row will be written when the switch configuration is built.

S2. Stopband clipping inside the filter
---------------------------------------

At 5 MHz and the full-scale input current, the highpass node V1 swings by +/-0.71 V while the Z copies carry 38 uA to 53 uA peak. The headroom budget counts neither the drop across the source degeneration nor the rise in Z current. The K row is measured without any current at X. A stopband interferer can therefore clip inside a filter that has been signed off.

The conveyor's share of the case is built. K is measured with +/-55 uA at X at the bottom, middle and top of the Z window (VCM - 0.75 V, VCM, VCM + 0.75 V), in the rows ``ccii_pos_k_55_min`` and ``ccii_pos_k_55_max`` of the biquad configuration. They are met at every corner after extraction, from 0.9940 to 1.0021 (``signoff run signoff/biquad_class1a.toml``). With the output and copy cascodes at L = 2 um, K at ff_hot_high left its limits in the schematic, because of impact ionization in the cascodes near the top of the Z window. The cascodes are drawn at L = 3 um for that reason, and the copies are sized so that their saturation voltage at the full-scale current plus the quiescent current stays within 55 % of the headroom per device at ss_cold_low. The distortion rows for the stopband cases at 1.9 MHz and 5 MHz will be added with the biquad benches in step 4b.

S3. Sample-and-hold load at X4
------------------------------

X4 drives the sample-and-hold, which presents about 1 pF in track mode. No bench placed this load at X4, so the follower's overshoot row could pass with the output unloaded and still fail with the switch attached.

The case holds for the current design. The overshoot of a 50 mV step at X, loaded by R1 (13.3 kOhm) and 1 pF to VCM, is 41 % to 52 % in the schematic (``signoff sim signoff/biquad_class1a.toml ccii --schematic``) and 43 % to 57 % after extraction (``signoff run signoff/biquad_class1a.toml``) over the three corners. It is printed by the stretch row ``ccii_pos_overshoot_1p``, which does not gate sign-off in step 1, because the locked pending list has no row for it. The Miller compensation (two 16 um by 16 um MIM capacitors) is to be redesigned in step 2, where the overshoot row gates at every corner.
