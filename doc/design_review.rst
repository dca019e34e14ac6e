Design review
=============

Two reviews of the sar7 plan found the cases below before the blocks were built. Each finding has a failing case, its severity, the fix taken into the plan, and the test or run that covers it. A finding whose block is not built yet has a row on signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The sign-off run with every fault takes longer than the 60 minutes that CI may take.
     - high
     - CPU budget per bench run, faults counted in runs, each bench's CPU time measured when it lands.
     - Noise bench CPU time and CI wall time in doc/runs.md. The other benches are not built yet.
   * - 2
     - A bottom-plate bus reversed in both schematic and layout stays LVS-clean, and a rate derived from timing margins still passes.
     - high
     - A codes row that requires every transistor-level conversion to be right, and a rate taken from direct runs at two rates.
     - Not covered yet: the convert bench is not built (brief:bench_convert on signoff/pending).
   * - 3
     - With top-plate sampling the full scale is Ct/(Ct + Cp) of 2 Vref, so a -1 dB tone of 2 Vref clips.
     - medium
     - Full scale from the extracted top-plate gain, stimuli and expected codes computed from it.
     - The array compiler predicts the gain and the bit weights of each size, and tests/test_dac_proof.py holds them to the extracted arrays (doc/dac.md). The linearity bench takes its full scale from the extracted weights. The ramp and fft benches are not built yet, and the comparator's half-LSB step still assumes a gain of 0.85.
   * - 4
     - VCM switches and VREF drivers gated at VDD level leak at ff and 125 C and settle too slowly at ss and -40 C.
     - medium
     - Level shifters before every VREF-domain gate, VCM switches sized for the 50 ns return.
     - Not covered yet: the drivers are part of sar7_core (brief:sar7_core).
   * - 5
     - A whole-unit bridge capacitor cannot absorb the bridge-node parasitic, and DNL reaches 0.5 LSB at 0.8 units of it.
     - medium
     - Bridge built from units in series and parallel to the value the predicted parasitic needs.
     - The compiler searches the bridge among series and parallel unit strings against its predicted bridge-node parasitic (doc/dac.md, Plan). The linearity bench holds dnl_nominal and inl_nominal at every corner and the dnl and inl yields in 40 samples, and the bridge_two_units fault fails dnl_nominal.
   * - 6
     - The comparator stops deciding at low input common mode (no trip within 30 ns at 0.56 V, ss, -40 C, 1.62 V).
     - medium
     - Input common mode VCM within 25 mV, comparator sized and benched over 0.6525 to 0.925 V.
     - The noise bench sweeps 0.6525 to 0.925 V at every corner and prints the decision time at a half-LSB step, held to 5 ns by the project's decision row.
   * - 7
     - A one-hot sequencer never leaves the all-zero state, and a reset mid-conversion leaves the aborted code on the bottom plates.
     - medium
     - Counter sequencer with a decoder, reset holds the cycle-9 bottom-plate state.
     - Not covered yet: the SAR logic is not built (brief:sar7_logic).
   * - 8
     - A plain 25-flop SAR logic draws 57 to 70 uW in its flops alone.
     - low
     - Counter sequencer and clock-gated registers, 40 uW logic budget.
     - Not covered yet: the power row needs the convert bench.

Second review
-------------

These cases were found by reading the plan. Each rule below belongs to the part named, and a case whose part is not built yet stays on signoff/pending until its test exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Rule
     - Status
   * - 1
     - Codes 0, 63, 64 and 127 repeat decision 2 in decisions 3 to 7, so a comparator that stops resolving, or a DAC that settles too slowly, still converts all four right.
     - high
     - The convert set also holds codes 42 and 85, whose decisions alternate, at both rates, and codes_ok and rate_msps include them.
     - Not built yet: brief:case_alternating_codes.
   * - 2
     - The noise bench stopped at 0.9 V while the row asks for the worst sigma up to 0.925 V, where an NMOS input pair is noisiest.
     - medium
     - The sweep runs from 0.6525 to 0.925 V with both end points simulated, and sigma_mv and dyn_offset_mv are taken over all of it.
     - Fixed: benches/noise.sp simulates 0.6525, 0.725, 0.8, 0.86, 0.9 and 0.925 V, and the post script refuses a sweep that lacks either end (tests/test_noise.py). In the sign-off run of doc/comparator.md the worst sigma at ss_n40_1v98 and ff_n40_1v98 falls at 0.925 V, which the old sweep left out.
   * - 3
     - A reset in cycle 5 goes to the cycle-9 state, which registers DOUT and raises DONE on an aborted conversion.
     - medium
     - Reset holds only the cycle-9 bottom-plate levels. DONE stays low, DOUT keeps its value, and release goes to cycle 0 without registering a result.
     - Not built yet: brief:case_reset_done.
   * - 4
     - The VCM switches are sized for the 50 ns return, but the second group's bottom plate is kicked by the first decision and must recover in under 10 ns. About 2 to 3.6 LSB remain, and code 95 comes out for 97.
     - medium
     - The second group's VCM switch recovers to a quarter LSB within the 10 ns after decision 1, less the logic delay, at ss, -40 C and 1.62 V, and the convert set holds codes 95 and 96.
     - Not built yet: brief:case_vcm_recovery.

Review of the changed parts
---------------------------

A later review read the changed parts of the plan (the logic as a sign-off block, reset, the second-group VCM recovery, the convert set and CI time) by hand, with gate delays from the kit's Liberty.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The convert bench (2.9 us of about 1,000 transistors, about 7 CPU-minutes a run before the core) and the sar7_logic block run do not fit the CI budget.
     - high
     - Convert budgeted at 10 CPU-minutes a run and measured on a 160-cycle transient before it lands, the block run counted in the CI budget, the project kept on the 8-core machine kind.
     - Not covered yet: neither the convert bench nor the logic block is built (brief:case_ci_time_convert).
   * - 10
     - The timing windows were those of 5 MS/s while the codes row also binds 6.25 MS/s. At 62.5 MHz a VCM switch sized for 10 ns leaves 0.76 LSB, and code 96 reads 95.
     - high
     - Every window stated and sized at 62.5 MHz and ss, -40 C, 1.62 V, and the block's timing run at ss_n40C_1v60.
     - Not covered yet: sar7_core, the logic's block timing and the convert bench are not built (brief:case_windows_6m25, brief:case_vcm_recovery).
   * - 11
     - A power-up without reset can start the counter mid-conversion and flag a code that was never sampled.
     - low
     - RST_N held low for at least 20 cycles after power-up, stated in the datasheet and applied by the logic bench.
     - Not covered yet: the logic bench and the datasheet are not built (brief:case_powerup_reset).

Review of the comparator slice
------------------------------

A review of the signed-off comparator found these cases before the optimiser was to size close to the noise limit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - sigma_mv integrated the preamplifier alone. A transient-noise estimate put the whole comparator about a quarter higher at tt, and possibly at 0.96 mV at ss_125_1v62.
     - high
     - The noise bench measures the comparator's sensitivities with short probe evaluations and adds the reset noise and the second stage (pulldowns and latch), each referred to the input. The first design then reached 1.46 mV at ff_125_1v62, so the input pair was widened from 1.25 x 4 to 5.00 x 4 um.
     - The noise and noise_mc rows, with the parts printed beside sigma_mv. The probability-of-one runs of `make characterise` at tt, 0.9 V and ss_125_1v62, 0.6525 V agree within their intervals (doc/comparator.md), and tests/test_characterise.py holds the recorded runs to the bench.
   * - 2
     - The known-input estimate gave 26 % more noise than the sinc window over Ta predicts.
     - medium
     - The window is now the integration time that the probes measure, not Ta. The 26 % did not reproduce: against Ta the known input gave 10 % more at tt and 24 % less at ss_125_1v62.
     - The known-input runs of `make characterise` (doc/comparator.md, Known-input check) and tests/test_characterise.py.
   * - 3
     - decision_ns gated the decision row with no hand value or second simulation beside it.
     - medium
     - A hand value, Ta plus tau ln(VDD/2 over the latch's starting imbalance) plus the output chain, with tau = C/gm of the released latch from a small-signal run.
     - tests/test_decision.py on the recorded runs in tests/fixtures/decision_tt and noise_tt, within 25 % at tt and 0.9 V.
   * - 4
     - Each sign-off noise run took two OpenMP threads from the machine's spinit.
     - low
     - Every deck sets num_threads=1 in its control block.
     - tests/test_benches.py, and the CPU times in doc/runs.md.
   * - 5
     - Two legal size tables were drawn wrongly: sr_n at l = 0.60 failed poly.2 and licon.2, buffer_p at l = 0.60 failed li.6 and split sn from rn in LVS.
     - high
     - Per-group ranges in cells/comparator.limits, read by both the netlister and the generator, which refuse any table outside them. Both tables are now refused.
     - The boundary cells comparator_max, comparator_min and comparator_odd in every sign-off run's drc and lvs, and the refusal cases of tests/test_comparator.py and tests/test_layout.py.
   * - 6
     - A tail at half width and a latch tail of one finger survive sign-off within the decision row.
     - low
     - The optimised comparator (doc/comparator.md, Sizing) keeps 10 to 20 % margin on noise and decision time. On it a latch tail of one finger raises sigma_mv to 1.53 mV at ss_n40_1v98 and fails the noise row. Half the sized tail's 0.46 um is below the kit's 0.42 um, so the probe doubles its length instead, and that tail stays within both rows (4.69 ns at ss_n40_1v98, 0.70 mV at ff_125_1v62). Both were run with `signoff sim signoff/sar7.toml noise` at ss_n40_1v98, ff_125_1v62 and ss_n40_1v62 on patched copies of the sized table.
     - The half-strength tail is listed as miss:survivor_tail_half_width on signoff/pending; the convert bench at ss and -40 C is the check expected to see it, and it is not built yet.
   * - 7
     - The reset row on signoff/pending said that DOUT goes low during reset.
     - low
     - The row now says that DONE stays low and DOUT keeps its value.
     - brief:case_reset_done on signoff/pending.
