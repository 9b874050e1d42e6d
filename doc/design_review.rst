Second review of the plan
=========================

The second review of the plan looked at three cases in which the filter and the sample-and-hold meet at their limits. Each case is given below with the handling planned for it. Measured results will be added as the rows are built.

S1. Boosted gate at overload
----------------------------

The bootstrap capacitor is charged to about 3.0 V, which keeps the switch gate within the 5.5 V rating for inputs inside the full-scale swing. An overloaded filter can still drive X4 close to the supply. With VDD at 3.6 V and X4 near 3.5 V, the boosted gate reaches about 6.5 V and the thick-oxide rating is exceeded. The planned stress row drives the switch only up to VCM + 0.5 V and therefore never sees this case.

The sample-and-hold switch is not built yet. The overload case is held open by the pending row ``sample_hold:spec:sh_stress_overload``. The rule that the stress bench must drive the switch input up to the overloaded X4 level, not only to VCM + 0.5 V, is written into the description of the sample-and-hold configuration.

S2. Stopband clipping inside the filter
---------------------------------------

At 5 MHz and the full-scale input current, the highpass node V1 swings by +/-0.71 V while the Z copies carry 38 uA to 53 uA peak. The headroom budget counts neither the drop across the source degeneration nor the rise in Z current. The K row is measured without any current at X. A stopband interferer can therefore clip inside a filter that has been signed off.

The K row ``ccii_pos_k_55`` is measured with +/-55 uA at X across the whole Z window and was built in step 1. The distortion rows for the stopband cases at 1.9 MHz and 5 MHz will be added with the biquad benches in step 4b.

S3. Sample-and-hold load at X4
------------------------------

X4 drives the sample-and-hold, which presents about 1 pF in track mode. No bench placed this load at X4, so the follower's overshoot row could pass with the output unloaded and still fail with the switch attached.

The overshoot row ``ccii_pos_overshoot_1p`` is measured with 1 pF at X and was built in step 1.
