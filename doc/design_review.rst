Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it by hand and reported only faults they could show. A second reading of the plan
and the specification added three cases (S1 to S3). The plan was changed as each fix says and no
requirement was eased. The last column names the test or run that covers the finding, or says that
the part is not built yet, in which case the finding also stands in ``signoff/pending``.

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
     - Pending: the model is not built. Until it is, the lane bench times its data clock against
       the front end's eye at the same corner (``benches/lane.py``, ``data_code``).
   * - R2
     - With 80 ps bench I/Q edges the interpolator's sum steps from I to Q instead of blending.
       INL is about 24 degrees and steps range from 3 to 143 ps.
     - blocker
     - Each interpolator slows its inputs to a time constant near 200 ps before the mixer. Every
       step must lie between 9 and 25 ps at every corner.
     - pi bench at four corners: rows interpolator_inl and interpolator_monotonic, goals
       pi.min_step_ps and pi.max_step_ps.
   * - R3
     - A demux register clocked by clk500 samples bits launched by the same data-clock edge that
       makes clk500. Setup is missed by 8 ps at ss.
     - major
     - The demux output register is clocked by the data clock and loaded on the div2 enable, on the
       cycle opposite the logic's capture edge.
     - timing bench at four corners (goal timing.setup_ps at least 0, ``make timing``), and the
       lane at tt.
   * - R4
     - Eye agreement compared a model with noise and dither against a noiseless lane at one code.
     - major
     - Agreement is taken against a model run with noise and jitter off and the codes held. The
       lane gets the mean interpolator code of the last 256 words.
     - Pending: eye_agreement needs the model.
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
     - Pending: the logic is not built.
   * - R7
     - During the 25 % and 75 % threshold searches a threshold on one level biases the edge votes
       and drags the phase.
     - minor
     - Lock at the coarse threshold first, hold the proportional path during the searches, release
       after the midpoint is set. S1 below refines this.
     - Pending: the logic is not built.
   * - R8
     - An 8-bit DAC at 0.3 mV a code spans 76.5 mV, short of the range needed at ss_cold.
     - minor
     - Span -15 to +80 mV at the TIA output, smallest step at least 0.37 mV.
     - postamp bench prints the DAC span and steps. The logic bench case at 40 uA is pending.
   * - R9
     - A 6-bit trim at 1.5 mV a code spans +-47 mV, not +-20 mV.
     - minor
     - 0.65 mV a code.
     - slicer bench prints the trim step and span. The offset bench is pending.
   * - S1
     - Calibration stops at the first DAC code that gives both ones and zeros, which lies on a
       signal level where the edge votes are biased. With the proportional path held, an unlearnt
       100 ppm offset drifts one UI in 5 us while the density counts take 8 us, and the midpoint
       can be off by a quarter of the swing depending on the starting phase.
     - major
     - Calibration finds both codes at which the data become constant and locks at their middle
       with the full loop. The integral value is frozen only during each short density count, and
       the threshold returns to the middle to relock between counts.
     - Pending: the logic and the model are not built. The rule is part of the logic's description
       in ``doc/logic_plan.md``.
   * - S2
     - The port table gave rx_bits without bit positions or which sample is older. The lane bench
       decoded the demux's own order and the logic bench took its bits from the model, so a
       scrambled word or swapped E0 and E1 would pass every row.
     - major
     - Each rx_bits index is defined by slicer and age (``doc/demux.md``). The lane bench decodes
       exactly that order, and the edge case checks E against D in every position. Replaying the
       lane's rx_bits through the Verilated deserialiser is pending with the logic.
     - ``make lane-edge`` and the lane at tt. The replay is pending.
   * - S3
     - The model and lane use the nominal netlist's slicer offsets, which are near zero, so a trim
       with its sign reversed or its scale off by the postamplifier's gain would pass every row.
     - major
     - The model runs with unequal mismatch offsets in all four slicers, in both orders, and the
       logic's codes are applied to the same mismatched transistor circuits, holding the residual
       offset and error limits there.
     - Pending: the logic, the model and the offset bench are not built. The rule is part of the
       logic's description in ``doc/logic_plan.md``.
