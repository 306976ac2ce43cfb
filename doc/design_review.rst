Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the specification and
the plan. Each finding below is a failing case that was worked through by hand, the fix that the
plan took, and the test or run that now covers it. Later findings on the plan are added at the end
of the table in the same form. Cases D1 to D5 come from the review of the changed plan of the drawn
core (M6 at 704 um and 1.5 um, Cc of 2.6 pF, Rz of 9 um), by a reader who had no part in it and who
reran the benches on the extracted core. Cases G1 to G4 come from the review of the plan for the
second gain and the drawn macro, and W1 to W6 from the review of the drawn core, the model and the
logic. W2 and W3 were mended with the model at both gains, and W4 when the leaves were drawn. Cases
T6 to T8 come from the review of the second gain's plan for the DAC's unit and drawn area, by a
reader who had no part in that change. T1 to T5 come from the review of the top cell's plan, and F1
to F7 from the review of the second gain, which checked it by methods other than the project's
benches and also read the open list and the sign-off's time.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - INP on the diode side of the mirror makes INP the inverting input, so the divider closes a
       positive loop and OUT latches at a rail.
     - Blocks every row
     - INN drives M1 at X and INP drives M2 at A.
     - ``thd`` bench, rows ``gain_tt`` and ``gain`` (9.8 to 10.2 V/V) at every corner, all from a
       supply ramp; row ``powerup_settle`` of the ``supply`` bench (V(OUT) within 50 mV of VREF
       after the ramp) at every corner.
   * - R2
     - NB stayed inside the core, so the trim DAC's sinks had a floating gate line and every code
       gave the same output. The compensation cell had no terminal for the resistor body.
     - Blocks trim rows and LVS
     - NB is a port of ``mautrim_core``, and VSS a port of ``mautrim_comp``.
     - ``trim`` bench, row ``trim_covers`` on all 50 samples; LVS of the drawn core in
       ``signoff/mautrim_core.toml``.
   * - R3
     - The untrimmed offset is near 2 mV sigma, not 1 mV, so a range of 5 mV left an uncovered
       sample in a 50-sample run with a probability of 25 % to 90 %.
     - Risks ``trim_covers`` and ``offset_trimmed``
     - Pair of 120 um^2 or more a side, range of 8 mV or more, step near 250 uV.
     - ``trim`` bench, 50 samples (rows ``trim_covers`` and ``offset_untrimmed``), and the table of
       untrimmed offset in the README.
   * - R4
     - A search that treats TRIM5 as a magnitude bit tries code -32 first and stays among the
       negative codes, so a part that needs +5 ends at -1.
     - Blocks ``offset_trimmed``
     - Search on the offset-binary code, TRIM5 is its top bit inverted, first trial is code 0.
     - Search tests on a synthetic DAC: offsets of both signs, one landing on exactly -1 and one
       on exactly 0. The RTL testbench repeats them once the logic is built.
   * - R5
     - A search that keeps a bit on the sign alone leaves up to a whole step of residual.
     - Risks ``offset_trimmed``
     - Keep a bit while V(OUT) - V(VREF) is above half a step referred to the output below zero,
       so the search ends on the nearest code.
     - Search tests with offsets at 0.4 and 0.6 of a step, which land on different codes with
       residuals under half a step.
   * - R6
     - With M6 at the mirror's current density, the second pole reaches only about 3.3 times the
       bandwidth at the fast corners.
     - Risks ``phase_margin``
     - I6 of 100 uA, p2 budgeted with the C1 term, Rz derived from gm6.
     - ``loop`` bench at ``ff_cold`` and ``ff_hot``.
   * - R7
     - The THD estimate took the loop gain at 10 kHz as the suppression and was 12 to 20 dB
       pessimistic, and the bench's numerical floor was not set.
     - Risks ``model_thd_agreement``
     - The bench holds its floor 20 dB under the figure (reltol 1e-6, step of a 4000th of a
       period, coherent resampling).
     - The ``thd`` deck and FFT run on a linear RC copy must read below -110 dB, and a measurement
       test reads a known -90 dB harmonic.
   * - R8
     - Equal VSG forces the mirror near M6's gm/ID, so gm3/gm1 is about 0.75 and the mirror's
       flicker share is larger than first assumed.
     - Minor, noise
     - The noise budget carries gm3/gm1 of 0.75.
     - ``noise`` bench at every corner.
   * - R9
     - A 100 kOhm divider falls to about 80 kOhm with low resistors and holds stage 2 near 35 dB
       at ``ff_hot``.
     - Minor, DC gain
     - Rf + Rg between 150 kOhm and 250 kOhm, at least 130 kOhm at any corner.
     - ``loop`` bench at ``ff_hot``, with the divider as load.
   * - S1
     - The plan names start, busy, done and trim of ``mautrim_trim_sar`` but not whether start is a
       level or an edge, nor how long done and the code stay. A tester that holds start high until
       done can see an RTL restart the search on the next clock and store trial code 0.
     - Blocks production trim
     - A search begins only on a rising edge of start. done and the final code hold until the next
       rising edge of start or reset. cmp high means V(OUT) - V(VREF) above the threshold. The rule
       is part of the trim logic's description in the trim search guide.
     - Row ``logic_bench`` of the ``logic`` bench. Its testbench holds start high through done
       and for 1000 cycles after it (cases ``held_start`` and ``second_edge``) and across a reset
       in the middle of a search (``reset_mid_search``). The fault ``start_as_level`` must fail
       the row.
   * - P1
     - The project's own ngspice runs (gm/ID tables, the trim DAC's code sweep) ran with no
       compatibility mode, while the sign-off runs with the kit's ``ngbehavior=hsa``. An op run of
       the amplifier at tt gave a DAC unit of 24.6 nA in the one mode and 26.4 nA in the other, so the
       DAC was sized on another circuit than the one signed off.
     - Risks ``offset_trimmed`` and the model's fits
     - Every project run takes the kit's start-up file. The tables were made again, and the DAC's
       current devices lengthened from 17.5 um to 19.5 um.
     - ``tests/test_ngspice_mode.py`` (the project's runs select the kit's mode); the ``trim`` bench.
   * - P2
     - With a step near 280 uV and the threshold at half of 250 uV, the search ended one code away
       from the nearest on 4 of 50 samples, with residuals up to 155.6 uV.
     - Minor, ``offset_trimmed``
     - The step is brought back to the plan by the DAC's sizing (P1), not by moving the threshold,
       which belongs to the comparator. The unit of V1 later raised the step to 259 uV, which
       puts the threshold at 0.48 of a step, so a residual can reach 4 uV past half a step.
     - ``trim`` bench on 50 samples (at most 130.8 uV in the sign-off run on revision 0dc2802);
       search tests at 0.4 and 0.6 of a step.
   * - P3
     - The ``loop`` bench builds the amplifier from the core, DAC and divider, and so left out the
       top level's wire loads between them (20 fF on X, A and NB, 24 fF on OUT). Adding them moved
       the phase margin at ``ff_hot`` from 61.7 to 61.2 degrees.
     - Minor, ``phase_margin``
     - The ``loop`` bench carries the same wire loads as the top level: since the top cell is
       drawn, the same routing instance of the drawn top, INN's on the core's side of the break.
     - ``loop`` bench at ``ff_hot`` (61.8 degrees on revision cdb800b, with the drawn routing).
   * - P4
     - At the crossing ff, 85 C, 1.62 V with low resistors and capacitors, THD was -69.5 dB against
       the plan's worst-corner budget of -70 dB (the row is -60 dB).
     - Low, budget only
     - Mended with V2.
     - Own row ``thd_ff_hot_1v62`` (at most -70 dB at ``ff_hot`` with VDD at 1.62 V) on the
       extracted core; ``make crossings`` once outside CI, recorded in the crossings guide.
   * - V1
     - The plan's drift estimate takes the trim correction as proportional to absolute temperature,
       about four times the drift that the transistors show, and a model fitted at 27 C alone has no
       temperature coefficient to report.
     - Minor, stretch row
     - The model fits the unit current over gm1 and the untrimmed offset from runs at -40, 27 and
       85 C on the typical process. The DAC's unit is one string of eleven nfet_01v8 at 1.68/17,
       which follows the bias diode from ss to ff and whose current falls with temperature close
       enough to gm1 that the step moves by +0.07 %/C (design notes "Trimmed offset drift above
       5 uV/C at large codes" and "Trim DAC unit current outside its window at four crossings").
       A narrower unit tracked gm1 better but left its own current window at four crossings.
     - ``model`` bench at tt in ``signoff run signoff/mautrim.toml`` on revision 0dc2802
       (``drift_uv_per_c``, 4.47 uV/C at the population's largest correction, code -20, against the
       stretch row's 5 uV/C; 5.58 uV/C with the first unit), and ``make drift`` on the same revision:
       three trimmed transistor samples at -40, 27 and 85 C, which drifted 0.71 to 1.68 uV/C against
       the model's 0.65 to 1.26 uV/C at their codes (the README's Model section). Both on the
       extracted core with the schematic DAC and divider.
   * - V2
     - At OUT = 1.4 V and 1.62 V only 0.22 V is left across M6, and that soft limit set the worst
       THD: -71.6 dB at ``ss_hot`` and -69.5 dB at the crossing ff, 85 C, 1.62 V, against the plan's
       budget of -70 dB.
     - Risks the THD budget
     - M6 at the mirror's length of 1.5 um (704 um in 32 fingers), which lowers gds6 near the top of
       the swing, with Cc of 2.6 pF and Rz of 9 um to hold the phase margin. A wider M6 at 1 um was
       tried first and bought too little. The cost is bandwidth: 8.51 MHz at ``ss_hot`` on the
       extracted core in the sign-off run, and 8.19 MHz at the crossing with low resistors and high
       capacitors in ``make crossings``, against the plan's 10 MHz budget and the row's 7 MHz.
     - ``thd`` bench at every corner and own row ``thd_ff_hot_1v62``, on the extracted core;
       ``loop`` bench and own row ``phase_margin_ff_hot_1v62``; ``make crossings``.
   * - V3
     - The least saturation margin given in the README was the one at rest. At the peaks of the
       1.0 Vpp swing it is smaller (M6 at OUT = 1.4 V, the tail at OUT = 0.4 V).
     - Minor, documentation
     - The operating-point report gives the least margin at rest and at OUT = 0.4 V and 1.4 V, at
       every corner.
     - ``make oppoint`` on the schematic, written to the operating-point report and the README;
       ``tests/test_oppoint.py``.
   * - D1
     - The amplifier's own offset was quoted as +0.18 mV at tt, which is the change of the code-0
       offset from the first cut. Without the DAC's half step it is +0.25 mV at tt and +0.41 mV at
       ``ff_hot``, and no run printed it.
     - Minor, documentation
     - The op bench solves at codes 0 and -1 and reports their midpoint at every corner.
     - ``make oppoint`` (the operating-point report's offset table) and the offset tests of
       ``tests/test_oppoint.py``.
   * - D2
     - No bench or row held the gain margin, and the phase margin was read at the first 0 dB
       crossing only. A sizing with a longer Rz had shown 64.5 degrees of phase margin with 8 dB
       of gain margin at ``ss_cold``, and CI would have passed it. The present design has 11.9 dB
       there.
     - Risks stability
     - The loop benches print ``gm_db``, and ``pm_deg`` is the smaller of the margins at the first
       and the last 0 dB crossing.
     - Own row ``gain_margin`` (at least 10 dB) at every corner, on the extracted core.
   * - D3
     - The crossings moved resistors and capacitors together, while the kit's rescap files also
       allow low resistors with high capacitors, where the bandwidth is least, and high resistors
       with low capacitors, where the gain margin is least.
     - Low, budget only
     - Both split cases are added to the crossing runs.
     - ``make crossings``, cases (e) and (f), recorded in the crossings guide.
   * - D4
     - The README put the mirror pole near 3 times the unity-gain bandwidth, a figure of the first
       cut. With Cc of 2.6 pF it is 3.95 times at ``ff_hot`` and up to 5.9 times at ``ss_cold``,
       still under the plan's 5 times at tt, ``ff_cold`` and ``ff_hot``.
     - Minor, documentation
     - The README gives the ratio at every corner. The phase margin, which the low ratio costs,
       holds its row.
     - ``mirror`` bench (``signoff sim signoff/mautrim.toml mirror``), run for the README, and the
       ``loop`` bench.
   * - D5
     - Figures in the documents that no run gave: 61.7 degrees as the least phase margin (61.5 at
       the crossing), -73.4 dB at the crossing (-73.3), the crossing run's time, and the schematic
       figures of a design note given without saying so.
     - Minor, documentation
     - Each figure was read again from its run and says which run and netlist it comes from.
     - This table's runs above; the README names the sign-off run of each figure.

   * - G1
     - Magic extracts a drawn top flat, so INN, X and A become inner nets, and the ``loop`` and
       ``mirror`` benches and the model's block fits, which break or drive them, could not run on
       a flat macro.
     - Blocks the loop rows, once the top is drawn
     - ``signoff/mautrim.toml`` keeps the core, the trim DAC and the divider as its listed leaves,
       and the top level between them carries the drawn top's routing (see T1). The drawn top has
       its own configuration.
     - Both configurations in CI, with the README's results naming the netlist of every row
       ("extracted leaves, drawn routing" in ``signoff/mautrim.toml``, "flat extracted macro" in
       ``signoff/mautrim_macro.toml``, whose row ``macro_thd`` runs the ``thd`` deck on the flat
       extraction of the drawn top).
   * - G2
     - A trim DAC squeezed into 4,000 um^2 can keep its strings only at W = 0.42 um, which left the
       unit window of 20 nA to 30 nA at four crossings, while a unit that follows IREF alone moves
       the step about +0.2 %/C and misses the drift row.
     - Risks the trim rows, once the DAC is drawn
     - The DAC keeps its strings on NB, and the unit's shape is swept before it is drawn, within
       10,000 um^2 (see T6 for the window's temperature).
     - The sweep of unit shapes (``make unit-sweep`` on revision 6a3580f, document "Trim DAC unit
       shapes"); own row ``trimdac_area`` of ``signoff/mautrim_trimdac.toml`` (9,574 um^2); rows
       ``offset_trimmed`` and ``trim_covers`` on the 50 samples (at most 143.9 uV, every sample
       covered), ``model_bit_weights`` (0.0036 steps) and the stretch row ``model_drift``
       (3.49 uV/C at code -19), all in ``signoff run signoff/mautrim.toml`` on revision 4e25ad8,
       on the extracted leaves.
   * - G3
     - The trim bench run with GAIN high would search at a gain of 20 with the comparator's
       threshold still at -1.25 mV at the output, which moves the residual window to -64 uV to
       +192 uV. The ``thd`` deck's input amplitude at a gain of 20 would ask for 2.0 Vpp and clip.
     - Blocks the gain-20 offset and THD rows
     - The trim bench searches with GAIN low and then measures the offset with GAIN high at the same
       code in the same ngspice run. The ``thd`` deck takes its input amplitude as
       output_vpp / 2 / (10 (1 + gain)), with gain 0 or 1 for GAIN low or high: 50 mV peak at a
       gain of 10 and 25 mV at 20 for the row's 1.0 Vpp, so OUT swings 1.0 Vpp at either gain.
     - Own rows ``offset_trimmed_gain20`` (at most 130.1 uV on the 50 samples, against 130.5 uV at
       10), ``thd_gain20`` (-83.8 dB at tt, -69.8 dB at ``ss_hot``) and ``gain20``, in the sign-off
       run on revision 0e00161, on the extracted core.
   * - G4
     - At 10 kHz the loop gain leaves -0.32 % of gain error at 10 and about -0.65 % at 20, outside a
       typical budget of 20 within 0.5 %.
     - Minor, budget
     - The typical budget at 20 is 1 %, and 1.5 % at the worst corner. The row stays 19.6 to 20.4.
     - Own row ``gain20`` at every corner: 19.836 to 19.870 V/V (-0.65 % at tt, -0.82 % at
       ``ff_hot``) in the same sign-off run.
   * - W1
     - On a fresh clone with an empty HOME, ``make`` stopped within 2 s, because nothing built the
       core's GDS and the system python had neither gdstk nor pytest. Only ``.ci/run`` made the
       environment.
     - Blocks the README's first command
     - ``make`` and ``make test`` build the environment from ``requirements.txt`` into
       ``build/venv`` and then the GDS, and put the environment first on PATH for the sign-off's
       command benches. ``.ci/run`` calls ``make generated`` and ``make test`` and makes no
       environment of its own.
     - ``make`` on a fresh clone with an empty HOME, and ``.ci/run`` on a clean clone (README, Use).
   * - W5
     - A start that rises before the third clock edge after rst_n rises is ignored, because the
       start synchroniser is held high in reset, and so is a start pulse that covers no rising clock
       edge. A tester that waits for done then waits indefinitely. Verilator's lint also warned once
       on the settle counter's width.
     - Minor, trim guide
     - The trim search guide gives the shortest delay from rst_n to start (300 ns, 3 clock periods)
       and the shortest high and low levels of start (100 ns each). The counter's comparison takes
       the counter's width, with no change of behaviour.
     - Testbench cases ``start_300_ns_after_reset`` and ``start_298_ns_after_reset``,
       ``pulse_100_ns`` and ``pulse_98_ns``, ``low_100_ns_after_reset`` and ``low_98_ns`` in the
       ``logic_bench`` row, and ``tests/test_logic.py``, which runs ``verilator --lint-only -Wall``
       and fails on any warning.
   * - W6
     - At 1.62 V and 85 C the top of the swing compresses softly, so THD is 12 dB worse than at tt,
       and the gain of 20 has 6 dB less loop gain to hold its -60 dB row there.
     - Performance
     - None asked. The margin is reported.
     - Own row ``thd_gain20`` at every corner (-69.8 dB at ``ss_hot`` in the sign-off run on
       revision 0e00161), and the gain-20 THD at the four crossings in ``make crossings``.
   * - W2
     - The model's stage 2 and divider fits spanned OUT - VREF of 0.6 V either way, and the harmonic
       balance went past them without a word: at 1.6 Vpp the model read -69.3 dB where the
       transistors read -60.4 dB.
     - Risks the datasheet's curves
     - The fits span 0.8 V either way with a 20 mV margin, the datasheet's last amplitude of
       1.6 Vpp. Stage 2 is a Chebyshev series of the lowest degree that follows its sweep within
       20 nV at A, and the model refuses any amplitude beyond the swing that its fit holds. Design
       note "Model THD beyond its fitted swing".
     - The datasheet's THD curve against amplitude, with transistor points at 0.2 to 1.6 Vpp at both
       gains (``make datasheet-plots`` on revision f1400ac: -59.96 dB on the model against -60.43 dB on
       the transistors at 1.6 Vpp, gain 10); ``tests/test_model.py`` (an amplitude beyond the fit
       raises) and ``tests/test_model_bench.py`` (the series and the swing of a known curve).
   * - W3
     - The model's trimmed drift held each part's own mismatch offset constant over temperature,
       while the mirror's share of it moves with gm3/gm1, so mismatch samples drifted up to
       0.9 uV/C beyond the model at either sign of the code.
     - Risks the drift stretch row
     - The model bench reads each device's share of the offset, dVos/dVth of M1 to M4, at -40 C,
       27 C and 85 C from threshold shifts of the transistors, and adds the change at 3 sigma of the
       kit's threshold mismatch to each side's slope. Design note "Model drift without the part's
       own mismatch".
     - Row ``model_drift`` of the ``model`` bench, which now prints 5.68 uV/C at code -20 (1.21 uV/C
       of it the mismatch term) against the stretch row's 5 uV/C, listed in ``signoff/pending``;
       ``signoff sim signoff/mautrim.toml drift --corner tt --samples 12`` on revision f1400ac, whose
       twelve transistor samples spread from the model's drift by 0.30 uV/C (cold) and 0.14 uV/C
       (hot) against the model's sigma of 0.40 and 0.13 uV/C; ``tests/test_model.py``.
   * - T6
     - The unit window of 20 nA to 30 nA was held at the extremes of process and temperature
       together, although production trims once at 27 C. It chose one string of eleven 1.68/17
       devices, 314 um^2 of gate a unit and an estimated 30,000 um^2 drawn, whose Iu/gm1 moved
       +0.069 %/C against +0.026 %/C for the narrow unit and whose trimmed drift on the model was
       5.68 uV/C against the stretch row's 5 uV/C.
     - Risks the macro's area and the drift
     - The window is judged at 27 C over ss, tt and ff at 1.62 V and 1.98 V, the coefficient of
       Iu/gm1 at tt from -40 C to 85 C, and the smallest shape that holds both with a sigma of 1 % or
       less is the unit: two strings of five 0.42/18 (21.55 nA to 28.91 nA, +0.026 %/C, 0.71 %).
       The code sweep keeps its window at 27 C, and the crossings report the unit's current with
       the sweep's other checks. Design note "Trim DAC unit four times too large".
     - ``mautrim/unit_sweep.py`` (``make unit-sweep``, document "Trim DAC unit shapes") and
       ``tests/test_unit_sweep.py``; ``tests/test_trimdac.py`` (a unit outside the window fails at
       27 C only); own row ``trimdac_step`` of ``signoff/mautrim_trimdac.toml`` (49.69 nA at tt,
       42.77 nA to 57.24 nA over the five corners at 27 C, on the extracted DAC).
   * - T7
     - The unit's sigma from gm/ID and the kit's mismatch over its area left out the kit's factor
       for a narrow device, about 1.55 at 0.42/18, so the smallest-shape rule would have passed a
       single string of three 0.42/15 at 0.82 % that the kit gives 1.35 %.
     - Risks the trim rows' margin
     - The unit's sigma comes from mismatch runs of 63 units at once, four fixed seeds, in the
       sweep and in the model, whose trim population draws its units with it.
     - The sweep's sigma column; the ``model`` bench, which prints ``unit_sigma_pct`` 0.70 % at tt
       from the unit of the DAC's schematic, with the trim yield of 100 % and the worst residual of
       170.7 uV on the model; ``tests/test_unit_sweep.py`` (the unit's shape read from the
       schematic, the mismatch header, the pooled sigma).
   * - T8
     - The drawn DAC was estimated at 7,500 um^2, below the bare strings' own 7,900 um^2 at the
       kit's diffusion pitch, and the macro's floorplan could not hold it.
     - Risks the area rows
     - The DAC is drawn before the floorplan: one diffusion column a string at a 0.69 um pitch
       under five shared poly bands, the bits spread so that each has its centroid at the array's
       centre, dummy strings at both ends and dummy rows above and below, the switches and
       inverters above the centre, X and A leaving at the top edge as a pair.
     - ``signoff run signoff/mautrim_trimdac.toml``: DRC in Magic and KLayout, LVS, own rows
       ``trimdac_area`` (9,574.0 um^2, 92.65 um x 103.33 um) and ``trimdac_step``, and the planted
       fault ``trimdac_unit_on_wrong_bit`` caught by LVS; the divider's own configuration with
       ``divider_area`` (2,341.1 um^2) and ``divider_ratio``.
   * - W4
     - M3 held all four end positions of the mirror row (4.4 um to 6.2 um from the n-well's edge
       against 8.0 um to 9.8 um for M4), and A carried 166 fF of wiring, 81 fF of it to VDD and
       52 fF to OUT, which was taken for its route over Cc.
     - Risks offset and PSRR
     - The mirror is 16 fingers in the order x a a x a x x a by drain pair, so each device holds one
       end and both share the centroid. X and A leave the core at its bottom edge as two equal risers
       1.2 um apart, and A reaches Rz and M6 without crossing the VDD rail. Extraction of cut copies
       showed that 131 fF of A's wiring is the fringe of M6's own gates to its strips, which scales
       with M6's width, and that the route carries 5.6 fF. Design note "Mirror row ends held by one
       device".
     - ``tests/test_layout.py`` (equal end gates and centroids, the old order refused); the core's
       own sign-off (phase margin 70.6 degrees at tt and 61.5 at ff_hot against 70.8 and 61.6
       before); rows ``phase_margin`` (70.7 degrees at tt), ``thd`` (-87.7 dB at tt) and
       ``offset_trimmed`` (at most 143.9 uV) on revision 4e25ad8; PSRR in the datasheet.
   * - T1
     - The decks simulate ``mautrim`` from ``spice/mautrim.spice``, and the macro's LVS compares the
       drawn top with the same file, so routing capacitors in it fail LVS as ideal elements, and
       without them no row sees the routing.
     - Blocks the macro's LVS
     - ``spice/mautrim.spice`` holds the instances and no capacitor, for LVS. ``make routed``
       (``mautrim/routing.py``) writes ``spice/mautrim_routed.spice`` from it and from the
       extractions of the drawn top and its leaves: the same ``mautrim`` plus one instance
       ``xrouting`` of the capacitance that the top adds between the leaves' nets, pair by pair.
       Every deck and command bench includes the routed top.
     - ``tests/test_routing.py``: the routed top less ``xrouting`` is the schematic line for line, a
       copy with X and A swapped, a stray capacitor, the routing left out or a resistor in it is
       refused, the arithmetic on a known case, and the plan's routing budgets on the committed file
       (X 2.18 fF, A 3.31 fF, INN 16.65 fF with none to OUT, OUT 5.61 fF, NB 6.89 fF). CI
       regenerates the routed top and fails if it differs; LVS of ``signoff/mautrim_macro.toml``
       matches 713 devices and 13 ports.
   * - T2
     - The floorplan assumed a 9,000 um^2 DAC and a width under the core's, and a larger DAC takes
       the macro past 25,000 um^2.
     - Risks the area rows
     - ``layout/mautrim.py`` places the leaves from their drawn outlines and port labels and counts
       the ring, the channels and the pins. The drawn DAC holds its own budget but is 103.3 um
       tall, so the macro is 177.22 um x 164.46 um, 29,145.6 um^2.
     - Own row ``macro_area`` of ``signoff/mautrim_macro.toml``, open in ``signoff/pending`` with
       three floorplans recorded in the design note "Drawn macro over its area budget" (30,442.9,
       29,503.5 and 29,145.6 um^2).
   * - T3
     - The THD floor test runs a linear copy, which reads the same at any tolerance, so a looser
       tolerance on the ``thd`` deck would go unseen.
     - Risks ``thd`` and the model's agreement
     - The tolerances stay (reltol 1e-6). The deck's largest step goes from a 4000th to a 2000th of a
       period, the plan's floor rule, which the linear copy does see through the resampling.
     - ``tests/test_thd_floor.py`` (linear copy below -110 dB) and ``tests/test_measure.py``, whose
       grids now step as coarsely as the deck and still read below -130 dB. On the transistors,
       ``signoff sim signoff/mautrim.toml thd --corner tt`` with the 25 ns deck on the circuit
       committed as revision cdb800b gave -87.6642 dB, and copies of its run deck in ngspice gave
       -87.6642 dB with 50 ns steps (2 min 52 s on one core, against 4 min 05 s at 25 ns for a
       record cut to 430 us) and -87.6646 dB with reltol 1e-5; at ss_hot, -75.653 dB with 50 ns
       (``signoff sim ... --corner ss_hot``) and -75.667 dB with 25 ns on a copy.
   * - T4
     - A VDD or VSS rectangle on met1 or met2 is never joined by the stock power grid, which reaches
       a macro only through its met4 and met5 straps.
     - Blocks use in a chip
     - VSS is an outer ring and VDD an inner one, all sides met4 1.6 um wide, and each whole
       vertical side is its net's pin, marked ground or power in the LEF that Magic writes
       (``make lef``).
     - The ``lef`` check of ``signoff/mautrim_macro.toml``; the pin table read from the LEF by
       ``doc/pin_table.py`` in the README and the datasheet, which ``tests/test_pin_table.py``
       compares with the LEF.
   * - T5
     - Pins placed round the edge in the port order put OUT on INP's side, or send IREF and the trim
       lines past the tap switches.
     - Minor
     - Pins are placed by function: INP and IREF left, TRIM0 to TRIM5 under the DAC, VREF, OUT and
       GAIN right, at least 10 um apart (INP takes a 2.2 um jog to stand 10.67 um from IREF). The
       port order holds for the netlist and the LEF's pin list.
     - The pin table from the LEF in the README and the datasheet (``tests/test_pin_table.py``);
       LVS of the macro by port name; the planted fault ``trim_tracks_crossed`` (TRIM0's and
       TRIM1's pins on each other's tracks) caught by LVS.
   * - F2
     - ``signoff/pending`` opened by saying that every part was built, above parts not built, and
       listed the input pole's miss but not the bandwidth or the mirror pole against the plan.
     - Minor, honesty of the list
     - The header says what is true, and every missed budget of the plan stands in the list with its
       figure and run: the bandwidth and DC gain against the typical and slow-corner budgets, the
       mirror pole against 5 times the bandwidth, the input pole against 10 times the crossover, the
       macro's area, and INN's route against the plan's aim of the shortest net. Each was checked
       again on the present circuit (revisions 7b93832 and afd5f5b).
     - ``signoff/pending``, which ``make test`` prints and the verdict reads.
   * - F7
     - The ``thd`` runs dominate the sign-off, and the drawn leaves and the macro's own THD runs push
       ``.ci/run`` towards 30 minutes.
     - Risks CI
     - The ``thd`` deck's largest step is a 2000th of a period (see T3), which cut a THD run by about
       30 % (2 min 52 s against 4 min 05 s on one core, T3) with the same figures; no corner, sample
       or row was dropped.
     - The README's times of each configuration and of ``.ci/run`` on a clean clone, with its
       revision: 1301 s in all on revision db4cb6d, of which the spec check of
       ``signoff/mautrim.toml`` took 847 s (1006 s on revision 8c8d4ab, with the 4000th step) and
       the macro's 178 s; 1033 s on revision 7bd83ce, with 614 s and 142 s.
   * - F1
     - ``settling`` returned the phase's length when OUT never entered the 1 mV band, so a ``switch``
       record whose last phase was cut off gave a figure (4.0 us cut at 84 us, 4.99 us at 85 us)
       under the 5 us row.
     - Risks the ``switch`` row
     - A phase that never settles raises, so the bench prints no figure and the row fails. The final
       value is the mean of OUT over the phase's last 2 us.
     - ``tests/test_switch.py``: a slow fall cut at 84 us fails, a settled fall cut at 84 us still
       measures, and an unsettled phase fails in the function and in the command.
   * - F3
     - The ``divider`` bench's arithmetic (Ron, the source resistance, C(INN), the switches'
       capacitance, the input pole and its ratio to the crossover) had no known answer in a test.
     - Minor, measurement rule
     - None needed in the bench: its arithmetic read the hand values.
     - ``tests/test_divider_bench.py`` runs the bench's own deck on a lumped copy, linear stand-ins
       with a known Ron, gate, switch and routing capacitance, and compares every printed figure
       with its hand value at both gains; nineteen planted patches of its measurement lines
       (``tests/faults/divider_bench/``: a factor of 2 and a sign in each printed figure, Ron, the
       source resistance, C(INN), the switches' capacitance, the closed loop's -3 dB point, the
       input pole, the crossover and the pole ratio, and the loop gain doubled, the pole ratio
       inverted and the tap's sign flipped) are each caught, each missing only the figures that it
       should.
   * - F4
     - The co-simulation's bench tied ``vgain`` straight to GAIN, where every other bench feeds GAIN
       and the trim pins through 1 kOhm.
     - Minor, bench rule
     - GAIN through 1 kOhm in the co-simulation, as in ``benches/gain_pin.spice``. The model's bench
       rewrites the project's benches, which already include that file.
     - ``tests/test_cosim.py`` (no source on the GAIN pin, one 1 kOhm from ``vgain``'s node), and the
       ``cosim_done`` and ``cosim_offset_trimmed`` rows in the sign-off.
   * - F5
     - The gain at 20 moves with the divider's mismatch, one unit against nineteen, and the gain rows
       ran without mismatch; the divider's comment claimed 0.2 % unit matching.
     - Risks the gain-20 rows
     - The trim bench steps INP 20 mV either way of VREF at the code found, at both levels of GAIN,
       on each of its 50 samples. The divider's comment gives the matching read from that spread.
     - Own rows ``trim_sample_gain`` (9.8 to 10.2) and ``trim_sample_gain20`` (19.6 to 20.4) on the
       50 samples: 9.9248 to 10.0199, sigma 0.0198, and 19.7960 to 20.0193, sigma 0.0544 V/V, from
       ``make trim`` on revision 3ead90f on the extracted leaves with the drawn routing, which puts
       one unit's sigma at about 0.28 % to 0.30 %. The datasheet gives the spread;
       ``tests/test_trim.py`` reads both gains on the stub macro.
   * - F6
     - Figures and terms in the documents that their runs did not give: the crossings guide's noise
       range, the datasheet's "crossover of the closed loop" where the bench opens the loop at INN,
       both switches' capacitance against a budget for one switch, the THD amplitude's expression in
       this table, and a CI time from before the gain of 20.
     - Minor
     - The crossings guide gives 8.44 to 10.90 uVrms from its table (revision 4677e75). The datasheet
       names the loop opened at INN and gives the closed loop's -3 dB point beside it. The README
       says that the bench reads both switches together against the plan's 30 fF for one. G3 gives
       the ``thd`` deck's expression. The README's CI time is from a clean-clone run with its
       revision.
     - Read against each run's output: the crossings report, the ``divider`` bench on revision
       cdb800b, the ``thd`` deck, and the README's times of ``make`` and ``.ci/run``.
   * - B1
     - Opened-loop benches returned INP behind VREF's 10 Ohm, a positive feedback path, so the DC
       gain read up to 2.2 dB high and the mirror pole 13 % low.
     - Minor
     - INP returns ahead of the 10 Ohm.
     - ``loop`` and ``mirror``, revision 6a88b51.
