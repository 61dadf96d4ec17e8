Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it by hand and reported only faults they could show. A second reading of the plan
and the specification added three cases (S1 to S3). After the first transistor lane the changed
calibration and model were read again (R10 to R14), and that lane's own review added L1 to L6. E1
was found while the model's decision instants were measured. The signed-off lane was then read as a
designer reads it and its sign-off audited against the specification (L7 to L12). The plan's new
sections on the supply and package, the simulation cost and the quarter-rate variant at 3.2 Gb/s
were reviewed after that (R15 to R19). The lane on its supply and package was then read as a
designer reads it (L13 to L17), and the plan's own retime flop, step reference, the variant's
retiming and its locked rows were reviewed (R20 to R22). The variant's first lane was read as a
designer reads it (L18 to L20), and the plan's quarter-rate logic, supply term, spacing on real
clock loads and the cost of both rates were reviewed (R23 to R27). The plan was changed as each fix
says and no requirement was eased. The last column names the test or run that covers the finding.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The model placed each sample at the interpolator's output phase. A slicer decides after
       cml2cmos, the clock buffers and its own aperture, 0.4 to 0.8 UI later, so codes found on the
       model would put the lane's samples near the crossings.
     - blocker
     - The model's sampling instant for each code is measured where a slicer's decision flips for a
       data step at its input, rising and falling edges apart.
     - Model bench: ``python/quelor/clockruns.py`` measures the interpolator phase of every code
       and one delay to the decision for each edge (0.7 to 1.3 UI, longer than the plan's 0.4 to
       0.8). Lane bench: margin_mv and phase_error_ps against the model's instant, and the rows
       prbs_lane and eye_agreement at four corners.
   * - R2
     - With 80 ps bench I/Q edges the interpolator's sum steps from I to Q instead of blending.
       INL is about 24 degrees and steps range from 3 to 143 ps.
     - blocker
     - Each interpolator slows its inputs to a time constant near 200 ps before the mixer. Every
       step must lie between 9 and 25 ps at every corner.
     - pi bench at four corners: rows interpolator_inl and interpolator_monotonic, project rows
       pi_min_step and pi_max_step.
   * - R3
     - A demux register clocked by clk500 samples bits launched by the same data-clock edge that
       makes clk500. Setup is missed by 8 ps at ss.
     - major
     - The demux output register is clocked by the data clock and loaded on the div2 enable, on the
       cycle opposite the logic's capture edge.
     - timing bench at four corners (project row demux_setup, ``make timing``), and the lane at
       tt.
   * - R4
     - Eye agreement compared a model with noise and dither against a noiseless lane at one code.
     - major
     - Agreement is taken against a model run with noise and jitter off and the codes held. The
       lane gets the mean interpolator code of the last 256 words.
     - eye_agreement at four corners (``benches/lane.py`` against ``quelor_model eye``).
   * - R5
     - E1 decides about 1.17 ns after the data clock's rising edge at ss, after the next rising
       edge, so half the edge votes near lock would be stale.
     - minor
     - D0 and E0 are retimed on the rising edge, D1 and E1 on the falling edge and then the rising
       edge. Logic and model know the one-period lag of D1 and E1.
     - ``make lane-edge``: the lane at tt with the edge code equal to the data code, where every E
       bit in rx_bits must equal its D bit. The timing bench prints the retime margins.
   * - R6
     - A loop delay of three to four word clocks gives a limit cycle of 95 to 118 ps.
     - minor
     - The whole loop delay is at most two word clocks.
     - Logic bench, forced-vote case: the interpolator pins move 6 clk500 periods after the
       word's last bit, against 8 (two word clocks). model_jitter_tolerance at four corners.
   * - R7
     - During the 25 % and 75 % threshold searches a threshold on one level biases the edge votes
       and drags the phase.
     - minor
     - Lock at the coarse threshold first, hold the proportional path during the searches, release
       after the midpoint is set. S1 below refines this.
     - Logic bench: lock at every corner with 100 ppm and 0.3 UIpp of sinusoidal jitter, and eight
       start phases over one UI, each checking the final threshold against the model's centre.
   * - R8
     - An 8-bit DAC at 0.3 mV a code spans 76.5 mV, short of the range needed at ss_cold.
     - minor
     - Span -15 to +80 mV at the TIA output, smallest step at least 0.37 mV.
     - postamp bench prints the DAC span and steps, the model bench its own table's span. Logic
       bench: 40 uA average locks without the time-out flag at every corner.
   * - R9
     - A 6-bit trim at 1.5 mV a code spans +-47 mV, not +-20 mV.
     - minor
     - 0.65 mV a code.
     - slicer bench rows trim_span_low, trim_span_high and trim_step at four corners; offset bench
       (residual_offset).
   * - S1
     - Calibration stops at the first DAC code that gives both ones and zeros, which lies on a
       signal level where the edge votes are biased. With the proportional path held, an unlearnt
       100 ppm offset drifts one UI in 5 us while the density counts take 8 us, and the midpoint
       can be off by a quarter of the swing depending on the starting phase.
     - major
     - Calibration finds both codes at which the data become constant and locks at their middle
       with the full loop. The integral value is frozen only during each short density count, and
       the threshold returns to the middle to relock between counts.
     - Logic bench: lock and calibration cases at every corner and from eight start phases, with
       the residual threshold error held to 0.8 mV at the TIA output. ``doc/training_tt.png``
       shows the sequence at tt.
   * - S2
     - The port table gave rx_bits without bit positions or which sample is older. The lane bench
       decoded the demux's own order and the logic bench took its bits from the model, so a
       scrambled word or swapped E0 and E1 would pass every row.
     - major
     - Each rx_bits index is defined by slicer and age (``doc/demux.md``). The lane bench decodes
       exactly that order, and the edge case checks E against D in every position. Replaying the
       lane's rx_bits through the Verilated deserialiser is pending with the logic.
     - Lane bench at four corners: the replay through the Verilated deserialiser (rows
       replay_errors, replay_edge_errors, replay_bits). ``make lane-edge``.
   * - S3
     - The model and lane use the nominal netlist's slicer offsets, which are near zero, so a trim
       with its sign reversed or its scale off by the postamplifier's gain would pass every row.
     - major
     - The model runs with unequal mismatch offsets in all four slicers, in both orders, and the
       logic's codes are applied to the same mismatched transistor circuits, holding the residual
       offset and error limits there.
     - Logic bench: D0 at +15 mV and D1 at -15 mV and the reverse, at every corner. Offset bench:
       eight mismatch samples a corner, trimmed by the logic on the model and measured on the same
       transistors (residual_offset).
   * - R10
     - The DAC table was to come from a DC sweep at a fixed photocurrent. Beyond about nine codes
       from balance the output sits on its ceiling and gives no threshold, so calibration at 40 uA
       would time out on the model.
     - blocker
     - At each code the input is swept and the output's zero crossing taken.
     - Model bench: ``python/quelor/frontend.py`` sweeps the photocurrent at every fourth code
       (within 0.04 mV of the full table), checks the table is monotonic, and prints its ends
       (rows model_dac_low and model_dac_high).
   * - R11
     - Noise added behind the limiter carries the full small-signal gain against a signal held at
       its ceiling, so the model's Q is capped near 6 to 8 whatever the input.
     - major
     - Front-end noise is added ahead of the limiting stage and only the slicer's own after it.
       The last stage's pole stays behind the static curve.
     - ``make model-test``: with the curve made linear the Q at the slicer equals the input Q, and
       the sensitivity falls monotonically with amplitude.
   * - R12
     - The lane bench repeats the model bench's block runs, and the offset bench comes on top, so
       CI would run well past 30 minutes.
     - major
     - Block runs take a few minutes of one core: the interpolator phase of 32 codes from two
       transients with the other half by symmetry, one delay to the decision per edge, and the
       DAC table at every fourth code. Every bench prints cpu_s.
     - CI wall time and each bench's CPU seconds (README).
   * - R13
     - The plain mean of the last 256 interpolator codes over a dither across the wrap gives 41
       instead of 62.5.
     - major
     - The mean is taken of the unwrapped phase and wrapped once at the end.
     - ``make model-test``: a dither over 62, 63, 0 and 1 gives 63.5.
   * - R14
     - The replay loses up to two words to its word boundary and pipeline, and fewer bits are
       compared if word_valid waits for lock.
     - minor
     - The replay is flushed with idle cycles, does not wait for lock, and prints its bit count.
     - Lane bench: row replay_bits (at least 200).
   * - L1
     - The slicer had no bench, so its decision time, trim step, span and kickback were unmeasured.
     - major
     - A slicer bench with the slicer loaded by its demux flop and driven through the
       postamplifier's output resistance.
     - slicer bench at four corners (trim rows, slicer_decision at ss, kickback printed).
   * - L2
     - The postamp bench's operating point converged only through ngspice's transient fallback.
     - minor
     - The node was found and its cause fixed in the circuit (``doc/notes/pa-dac-startup-loop.md``).
     - postamp bench at four corners with no fallback note.
   * - L3
     - The postamplifier limits, so a linear pulse response would overstate the eye at 12 and
       16 uApp and miss the agreement row at the cold corner.
     - major
     - The model keeps the front end linear up to stage 2 and applies stage 3's static curve and
       then its pole.
     - eye_agreement at four corners.
   * - L4
     - The lane's own phase search left 10 to 27 ps of residual phase error.
     - minor
     - The lane takes its codes from the logic on the model.
     - Lane bench prints phase_error_ps against the model's instant (-1.2 ps at tt, the lane run
       of the model bench's codes).
   * - L5
     - The noise bench biased the TIA and postamplifier from ideal noiseless sources, and the
       photocurrent carried no shot noise.
     - minor
     - The noise bench biases both from the bias cell and gives the photocurrent its shot noise
       (``doc/notes/noise-shot-source.md``).
     - input_noise at four corners.
   * - L6
     - The lane took about 21 minutes a corner in CI, and new benches could push CI far past
       30 minutes.
     - minor
     - Block runs kept short, as R12. Every bench prints cpu_s.
     - CI wall time and each bench's CPU seconds (README).
   * - E1
     - The edge clock buffer drove only its two slicers, so at the same code the edge decision came
       12 to 43 ps before a quarter period after the data decision, and the CDR would have
       centred the data samples off the model's instant.
     - major
     - Dummy flops and cap_cmim on cke and ckeb match the data clock's loads
       (``doc/notes/edge-clock-load.md``).
     - Scratch runs at four corners (edge decision within 3.1 ps of a quarter period), pi bench at
       four corners.
   * - L7
     - One ideal 1.2 V source fed every block of the lane and every bench, with no bond wire,
       package or decap. Neither the clock edges' supply current nor the board's ripple reached the
       single-ended TIA, whose reference is low-passed at 10 MHz, and the bench photodiode's 0.5 pF
       went to ground while its cathode sat on the supply.
     - major
     - The lane has an analog domain (vdda, vssa) and a clock domain (vddc, vssc), each on bond
       wires of 1 nH and 0.1 Ohm with damped decaps (``cells/supply.spice``,
       ``benches/package.spice``). The photodiode sits between its anode and pdbias, which is
       low-passed from vdda near 5 MHz.
     - Supply bench: project row supply_rejection, at most 0.2 uA/mV referred to the input from
       1 MHz to 1 GHz, through vdda's resonance. Lane bench on the package model at four corners,
       and the rows prbs_lane_ripple and prbs_lane_ripple_bits at ss.
   * - L8
     - The tia and pi benches took their 50 uA from ideal current sources, so transimpedance,
       bandwidth, peaking and the interpolator rows were judged on a bias of infinite output
       impedance.
     - minor
     - Every bench biases its blocks from the bias cell and the 50 uA reference.
     - tia and pi rows at four corners, with the bias cell in both benches.
   * - L9
     - The offset and logic benches run the logic on the committed parameter sets in
       ``model/params/``, which only ``make params`` renews. A changed cell or layout left them
       stale without notice.
     - minor
     - Each set records a SHA-256 of the path names and contents of every ``cells/*.spice``,
       ``benches/package.spice`` and ``layout/tia.py``, written with the set
       (``python/quelor/provenance.py``).
     - ``tests/test_provenance.py``: test_committed_parameter_sets_match_present_sources fails,
       with the reason, when a committed set's hash differs from the present files'.
   * - L10
     - The model's slicer offsets are a written zero. The instants of codes 32 to 63 are taken as
       those of codes 0 to 31 plus half a period, which was checked at one code ahead of cml2cmos.
     - minor
     - Slicer offsets come from a slicer run in the model bench. The half period is checked at the
       slicer's decision for one code in each quadrant, or every code is simulated.
     - The model bench of both rates runs a slicer ramp at mid-code for the offset
       (``slicer_offset_mv``, 0.09 mV at tt at 2 Gb/s), and at 3.2 Gb/s it simulates the data
       interpolator's decision instants at all 128 codes in both senses, because code c + 64 lands
       up to 6 ps off half a period after code c.
   * - L11
     - The model leaves out the slicers' kickback, the clock path's supply sensitivity and the
       edge slicers' metastability, so its BER and jitter-tolerance curves are optimistic.
     - minor
     - Each is taken into the model from a block run, or stated with its figure in the datasheet's
       list of assumptions.
     - The model bench measures the neighbour's kick (``kickback_mv``) and the clock path's delay
       per mV of vddc (``clock_ps_per_mv``) at the corner, and the model applies both
       (``doc/model.md``). The edge slicers' metastability is stated as an assumption there.
   * - L12
     - Two documents carried machine paths, several row descriptions said schematic where the
       bench simulates the extracted TIA, the offset results were stale, and the README named its
       run only as the commit before its figures.
     - minor
     - Paths relative to the repository, descriptions that say what each bench simulates, offset
       results from the release run, and the run named by its commit (9a17a4c).
     - Reading.
   * - R15
     - With 128 codes an edge code of c + 16 sits half a quadrant from the data code. The mixer's
       INL repeats every quadrant and changes sign at its middle, so data and edge carry opposite
       errors. The built cell's 1.8 to 4.2 degrees would give 12.5 to 29 ps of spacing error at
       800 MHz against a limit of 16 ps.
     - major
     - All four interpolators of the variant run on one code. The bench supplies 0, 45, 90 and
       135 degrees, and the edge pair mixes 45 and 135.
     - pi bench of the variant at four corners: the spacing of the eight decision instants at
       eight codes, through cml2cmos, the clock buffers and the slicers, 4.0 to 7.4 ps against
       16 (row sampling_spacing).
   * - R16
     - vdda's one pin pair and 100 pF resonate at 356 MHz. The TIA's loop gain falls from about
       180 MHz, so there it passes about twice its low-frequency share of the ripple, about
       0.65 uA/mV at the input against 0.2. A split low-pass capacitor alone gives about 0.5, and
       an RC filter alone would cost about 80 mV of the TIA's headroom.
     - major
     - The TIA and its replica sit behind one RC filter (vdda_tia, corner at or below 30 MHz, at
       most 40 mV dropped at ss_cold), and the replica's low-pass capacitor is split against the
       filtered node. The limit is locked only once the supply bench has measured it.
     - Supply bench, evaluated through the resonance (supply_rejection). TIA rows at four corners
       on the filtered supply.
   * - R17
     - The front end's noise, 0.61 uA rms to 2 GHz at ss, grows to about 0.85 to 0.9 uA at
       3.2 GHz, because the input device's part rises with the cube of the bandwidth. A limit of
       1.0 uA would leave almost no margin.
     - major
     - The noise bench prints the input noise to 3.2 GHz on the drawn TIA, and the variant's limit
       is set from that figure.
     - Noise bench at four corners: input noise integrated to 3.2 GHz on the extracted TIA, a
       printed figure.
   * - R18
     - The variant's dither budget used the nominal step of 9.8 ps. Three of the largest 15 ps
       steps make 45 ps (0.14 UI), not 30 ps.
     - minor
     - The dither is budgeted at 45 ps in the variant's timing.
     - The variant's lane bench prints the model's margin at the handed code, with the model's
       dither over the last 256 words in its code mean.
   * - R19
     - The model was to take the vddc ripple that the lane bench measures, but the model runs
       first in that bench because the lane needs its codes, and benches share no results.
     - minor
     - The model assumes 10 mVpp on vddc and states it. The lane bench prints the measured ripple
       against that figure.
     - Lane bench at four corners prints the on-chip ripple of both domains.
   * - L13
     - No figure measured the clock path's delay moving with vddc. The lane's eye instants were the
       mixer's crossings plus a delay taken on a quiet supply, so cml2cmos, the clock buffer and
       the slicer aperture, which move with vddc, were not in them. The ripple lane's 38.4 mVpp on
       vddc would move the clock by about 11.5 ps pp at 0.3 ps/mV.
     - major
     - The lane bench takes each lane's instants from its own data-clock crossings plus a fixed
       delay to the decision, and prints the peak-to-peak deviation of those crossings from the
       ideal grid in the quiet and the ripple lane. The model's term for the clock path's delay on
       vddc is open with L15.
     - Lane bench at both rates: clock jitter of the quiet lane at every corner and of the ripple
       lane at ss.
   * - L14
     - The kit's MOS model is quasi-static at rfmode=0, so the fast vddc decap's channel
       resistance was missing from every run. Its 3 um fingers give about 1.2 Ohm and 55 ps, not
       0.6 Ohm and 26 ps.
     - major
     - The fast decap takes 1 um fingers at the same gate area, one instance a finger
       (``doc/notes/vddc-decap-channel-resistance.md``). A run at rfmode=1 gave 4.38 Ohm before
       and 0.745 Ohm after at tt.
     - Supply bench and the lane's on-chip ripple at four corners.
   * - L15
     - The model carries no term for vddc, while ``doc/supply.md`` says that it assumes 10 mVpp
       there.
     - minor
     - The term is built with the model's kickback and metastability (L11). Until then
       ``signoff/pending`` says that it is missing.
     - The model carries the term (L20). The ss lane bench of both rates compares the model's eye
       under board ripple with the ripple lane's, as the project row ripple_eye_agreement.
   * - L16
     - The parameter sets' provenance hashed the cells, the package and the layout script but not
       the scripts that write and measure the block-run decks, so a changed slicer load in the
       front-end deck left the sets stale without notice.
     - minor
     - Those scripts and the rate file join the hashed sources.
     - ``tests/test_provenance.py``: one changed byte in any hashed script changes the digest.
   * - L17
     - The datasheet gave the eye agreement and clock offset of an earlier run than the one it
       named, ``doc/offset.md`` called older figures the README's, and a pending row quoted a
       bisection cost that no note held.
     - minor
     - Each figure refreshed or named with its own run.
     - Reading.
   * - R20
     - The quarter-rate logic runs on a 200 MHz word clock, and the same algorithms as the 2 Gb/s
       build would leave about -2.5 ns of slack against 5 ns.
     - blocker
     - The quarter-rate build registers each word's mismatch count before the checker adds it and
       splits the calibration's compute step again. Budget 4.7 ns at the slow Liberty corner with
       the derate.
     - The quarter-rate build's flow bench prints setup and hold slack and each clock's fmax
       (``doc/flow.md``). The 2 Gb/s build's rows stay met on the parameterised RTL.
   * - R21
     - The last postamplifier stage with eight slicer loads was estimated to drop the front end
       to about 1.1 GHz at ss, and the model would add the 3.2 GHz input-referred noise, most of
       whose power lies above the front end's bandwidth.
     - major
     - The last stage takes a drive parameter, 1.25 in the variant, at the same gain
       (``doc/postamp.md``). The noise bench prints the slicer input's whole-band output noise
       referred by the front end's low-frequency gain beside the locked figure.
     - Noise and postamplifier benches of the variant at four corners: 1.33 GHz at ss, input
       noise to 3.2 GHz 0.86 to 1.46 uA rms against 1.6.
   * - R22
     - .ci/run signed off each configuration after the other, and both rates hold 22,000 to
       25,000 CPU seconds, so CI could not reach 45 minutes.
     - major
     - .ci/run starts the sign-off of every configuration at once and waits for all of them. The
       CI figure stays in ``signoff/pending`` until a run reaches 45 minutes.
     - CI's wall time, printed by .ci/run.
   * - L18
     - sampling_spacing was judged on loads the lane does not have. The pi bench loaded the four
       clock buffers with equal ideal capacitors, while in lane32 the data clock drives 43 flop
       clock pins and div2 and the other three carried cap_cmim dummies, which follow the
       capacitor corner. The lane's spacing error at ss was 13.9 ps against the bench's 4.0.
     - major
     - The clock section is its own level (``cells/clocks32.spice``), and each dummy is one NMOS and
       one PMOS gate per net sized to the flops' clock pins. The pi bench's spacing runs and the
       model's skew runs use that section. Lane32 holds 2805 MOS devices (2793 before, counted
       over the flattened deck with the extracted TIA).
     - pi bench at four corners (spacing 5.5 to 6.7 ps) and the lane's own spacing_ps (3.80 ps at
       tt), printed beside it.
   * - L19
     - The variant's ripple lane ran at the front end's most sensitive frequency, while its extra
       decap moved vddc's resonance to about 290 to 330 MHz.
     - minor
     - The ss lane bench's AC run prints each board supply's gain to vddc, and the ripple lane runs
       at the frequency where the model, with those transfers and the clock path's delay per mV,
       finds the eye closed most.
     - ss lane bench of both rates: candidates and their model eyes, the chosen frequency (398 MHz
       at 2 Gb/s in the supply bench's run of ``doc/supply.md``).
   * - L20
     - The plan took the clock path to move 0.3 ps per mV of vddc. The lanes measure about 1 ps per
       mV at ss, and the model carried no supply term.
     - major
     - The model takes the clock path's delay per mV from a block run at the corner and the supply
       transfers, and its eye under ripple is compared with the ripple lane's. The clock path
       itself is not changed yet, so the 7 ps pp budget under board ripple is not met.
     - Model bench (clock_ps_per_mv -0.61 at tt to -1.39 at ss_cold at 2 Gb/s) and the ss lane's
       ripple_eye_agreement (4.96 % at 2 Gb/s). The ripple lane's clock jitter stays near 36 ps pp.
   * - R23
     - CI with both rates whole did not fit 90 minutes at the last run's packing.
     - major
     - Cost budgeted per configuration from the benches' printed CPU seconds (``doc/ci_budget.md``),
       one ripple lane only, the interpolator faults on a short code-sweep bench and a clock-path
       fault on the model's errors at tt. .ci/run gives each configuration its cores. After the CI
       run of eab173b ran past 120 minutes, the lanes read the committed parameter sets instead of
       running the block runs again, the offset bench ramps only the slicers on the front end's DC
       sweeps, the variant's spacing runs skip the gmin stepping that failed at every code, and the
       tests run beside the sign-off.
     - CI's wall time and each configuration's CPU seconds against ``doc/ci_budget.md``.
   * - R24
     - The quarter-rate CDR's path from the word register through the vote to the select registers
       did not fit one 200 MHz word clock, and a registered vote would make the loop three word
       clocks.
     - major
     - Each clk400 group's early and late marks are counted in the 400 MHz stage, and the word
       clock adds the counts, takes the sign and selects among the pin images of the present code
       and its neighbours. The 400 MHz stage hands over each group's early and late counts rather
       than their difference, because the difference did not fit the half word clock from the
       group marks (``doc/notes/logic32-group-count-path.md``).
     - Logic bench: loop delay 1.5 word clocks at both rates. Flow bench of the quarter-rate build:
       fmax of clk400 and clk200.
   * - R25
     - A gain of 1.2 from the board to vddc cannot be reached by damping today's 150 pF.
     - major
     - Gain budgeted at 1.4 with the damping re-tuned, or a filtered clock supply, with the clock
       path at 0.26 ps per mV.
     - Supply bench prints vddc's gain from the board at every corner (1.61 to 1.62 at 2 Gb/s,
       1.82 to 1.85 at 3.2 Gb/s). The clock path and the damping are not changed yet.
   * - R26
     - The variant model's block runs could not stay within five CPU minutes, and whole flops as
       dummies would double the lane's cost.
     - major
     - Dummies are one lumped gate pair per clock net, and the other three interpolators' skews come
       from two codes. The block runs are budgeted at what they measure.
     - Model bench's block_cpu_s at each corner (744 to 986 CPU s at 3.2 Gb/s in the block-run
       commits' runs) and lane32's MOS count.
   * - R27
     - With four trims the quarter-rate compute time-out of 64 words fired in the fourth division,
       and the 2 Gb/s register map had no room for two more trims.
     - minor
     - The quarter-rate build counts 128 words, and its reg_addr is 5 bits with trims 2 and 3 and
       their centres at addresses 14 to 17.
     - Logic bench's nominal case locks at every corner with four trims; the reset test of the
       quarter-rate build covers the added registers.
   * - D1
     - Documents called the slicer trim binary and monotonic (t0 and t1 weigh about as much as t2)
       and never said calibration codes hold only near their temperature.
     - minor
     - ``doc/slicer.md``, ``doc/logic.md`` and the datasheet corrected.
     - None; no row binds either.
   * - D2
     - Two Metal5 plates wider than 10 um, closer than the 0.6 um of M5.f over more than 10 um,
       pass the kit's KLayout deck that signoff runs: its wide-metal rules report no pair of wide
       shapes. CLP_A's and CLP_B's plates face each other over 18.3 um.
     - major
     - CLP_A's plate sits 0.65 um from CLP_B's. ``python/quelor/widespace.py`` measures M1.e, M1.f,
       Mn.e and Mn.f on the drawn TIA.
     - ``tests/test_widespace.py`` on ``build/gds/tia.gds`` and on the planted
       ``tests/faults/tia_layout_clp_space.patch`` (0.55 um, found).
