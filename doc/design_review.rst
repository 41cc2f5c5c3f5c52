=======================
LOIRX design review
=======================

1 Findings
==========

The plan of the channel was reviewed before any circuit was designed, and again after the first circuits existed. Each finding below gives the failing case, its severity, the fix, and the test or run that covers it. Figures of the first round were taken again on 2026-12-23 from the leaf schematics, one bench at one corner, with the commands given in section 3. Figures of the second round that say so come from ``signoff run signoff/loirx.toml`` on the extracted core, or from ``make crossings``.

.. list-table:: First round
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``lna_in`` floats while receiving, and the 1 pS gmin on each of its junctions plus real leakage at 85 C rails the LNA against any weak hold, so AC figures would be taken at a bias the circuit never has.
     - high
     - The noise, ac and loop benches hold ``lna_in`` through 1 GH from a DC source at the operating point found by a first operating point, print ``v(lna_out) - v(lna_in)``, and give no figure beyond 20 mV.
     - ``bias_error_mv`` of the noise, ac and loop benches, -0.018 to 0.021 mV over the five corners on the extracted core
   * - R2
     - The inverter's open-loop gain A falls as its overdrive rises, so the channel could lose its 18 dB at ff_hot.
     - high
     - Superseded by R16: A of 23 or more at ff_hot at L = 0.55 um, with the smallest Cf.
     - A = 27.07 at ff_hot (``lna_open``, NMOS 24.4/0.35 and PMOS 16/0.5 um since the fourth round), channel 19.31 dB at ff_hot (``ac``)
   * - R3
     - The kit's MIM is larger than its drawn area, 2 fF/um2 times (w + dw)(l + dw), so Cf was under-budgeted.
     - high
     - The MIM is the 1 x 1 um DRC minimum: 2.65 fF at tt and 3.2 fF at cap high by the kit formula. Cf, MIM plus the inverter's Cgd, is taken from simulation.
     - Cf with the inverter's own Cgd = 9.94 fF at ss_hot and 10.18 fF at fs_cold (both cap high), 9.08 fF at ff_hot (``lna_open``)
   * - R4
     - Flicker noise and part of the input capacitance were left out of the noise budget, and SW1's 4kTR was referred with a factor of one.
     - high
     - The LNA runs at 402 uA at tt, the whole input capacitance is counted by simulating the channel, and the noise bench restores the 5 V switch's thermal noise with tnoimod 0.
     - LNA gate noise 3.37 nV/rtHz at ss_hot (``lna_open``), channel 6.48 uVrms at ss_hot (``noise``)
   * - R5
     - A plain NMOS follower from the lowest trip point leaves its sink in triode and loses 2 to 3 dB to body effect.
     - high
     - The first follower was a native nfet_03v3_nvt, 30/0.5 um (-1.05 to -1.22 dB). It is now a pfet_01v8_lvt, 50/0.5 um, in its own n-well on its source, fed by a PMOS source mirrored from a res_high_po branch, with no body effect.
     - Source headroom 0.21 V and gain -0.34 dB at sf_cold (``buf_follow``)
   * - R6
     - The kit's ``fs`` section has slow NMOS and fast PMOS, the level shifter's worst contention with a 3.6 V rail, and no corner ran it.
     - high
     - The fs_cold corner runs at vddhv 3.6 V. The pull-downs are 4/0.5 um against 1/1 um pull-ups.
     - Shifter into SW1 at fs_cold: 0.35 ns rising and 0.77 ns falling, full 3.6 V swing (``lshift_flip``), against 104 ns gaps
   * - R7
     - Minimum 1.8 V devices in SW2 were estimated at 10 nS off, which would relax the reset pedestal into the recovery window.
     - high
     - SW2 is a 0.42/0.5 um nfet_01v8 with a 0.42/0.5 um pfet_01v8_lvt and its own complement. Both devices sit far beyond cut-off at the trip point, so its leakage, not its length, sets the drift.
     - Off conductance below 2.1e-7 nS at ff_hot, the solver's floor, and 0.24 pA into ``lna_in`` (``sw2_off``). The 10 nS estimate was not reproduced.
   * - R8
     - A peak-to-peak gain counts the output's drift as signal.
     - high
     - The echo gain is a least-squares fit of offset, slope, sine and cosine at 2.4 MHz to ``out`` and to ``vs``, with the output window shifted by the fitted delay.
     - ``tests/test_measure.py``: a tone on a ramp, an inverting channel with a delay, both argument orders, garbled and short files
   * - R9
     - A model that takes only the LNA's input capacitance reads its SNR high while its gain error stays inside 1 dB.
     - medium
     - The model takes its capacitances from the channel netlist and prints its integrated noise beside the noise bench's.
     - ``model`` bench at every corner: Cp of 166 to 174 fF and the inner electrode's 45.9 to 47.8 fF from the extracted core in the receive state, SW1's noise scaled by (C_INNER + C_inner) / C_INNER, and ``model_vn_uvrms`` printed beside the transistor channel's ``vn_uvrms`` (0.09 to 0.15 dB below it)
   * - R10
     - Eleven echo runs at three minutes each exceed the CI budget on two cores.
     - medium
     - The echo run is budgeted at 90 s on one thread.
     - 7.9 s of wall time for the ss_hot echo deck with ngspice on one thread and Icarus beside it (11.9 s of CPU in both), read with ``/usr/bin/time``

The second round followed the first circuits and a second reading of the plan.

.. list-table:: Second round
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Only leaves were to be signed off, so the wiring between them was never checked or extracted, and a swap of ``ser_g`` and ``shu_g`` in the core would pass every leaf.
     - high
     - The drawn core ``loirx_rx`` is the listed block with its own analog configuration, and the estimated wire loads have left the channel netlist.
     - ``signoff/loirx_rx.toml``: zero DRC errors, LVS match, noise 4.51 to 6.48 uVrms on the extracted core. The planted fault ``core_gates_exchanged`` is caught by the core's LVS.
   * - R12
     - The PMUT model's membrane was never driven by the burst, so ``vs`` was silent after it, and SW2 opening early would store the ring.
     - high
     - The membrane is driven by both electrodes by reciprocity, and SW2 opens 38 cycles after the burst end.
     - Echo bench: ``ring_v`` of 1.36 V at the burst end, recovery row at every corner (the decaying ring's envelope since the fourth round, R41)
   * - R13
     - Releasing the shunt 2 cycles after the burst lets the floating inner electrode follow the ring below ground.
     - medium
     - The shunt lets go 6 cycles after the burst end.
     - Echo bench ``inner_float_min_v``, -0.39 to -0.58 V over the corners on the extracted core with the 6/4 um shunt (section 2)
   * - R14
     - Closing the series switch steps the inner electrode by the trip point and rings the membrane again, which must die before the check.
     - high
     - The series switch closes 8 cycles after the burst end, 2.08 us before the check.
     - Recovery row, 2.68 to 3.14 mV over the corners on the extracted core, the envelope of the decaying ring plus the offset, 2.5 us after the burst's end (R41)
   * - R15
     - The recovery budget counted SW2 alone, while every junction on the input leaks into the floating node.
     - medium
     - The off shunt was lengthened to L = 1 um, and in the third round to 6/4 um, whose subthreshold current had been most of the leak (see the design failures). SW2 is sized for low leakage.
     - Recovery offset -0.57 mV at ff_hot on the extracted core with the decaying-ring fit (R41). With the 6/1 um shunt the constant-amplitude fit of the time read 3.18 mV
   * - R16
     - With a 2 x 2 um MIM no inverter length meets both the gain row at ff_hot and the noise row at ss_hot.
     - high
     - L = 0.55 um, a 1 x 1 um MIM beside the inverter's own Cgd, and a follower of -1.3 dB or better.
     - ``ac`` at ff_hot 19.31 dB and ``noise`` at ss_hot 6.48 uVrms on the extracted core with the fourth round's LNA (NMOS 24.4/0.35 and PMOS 16/0.5 um), with the PMOS follower of -0.34 to -0.36 dB that the plan names as a lever, ``loop`` with a receive margin of 135.9 degrees or more
   * - R17
     - The input capacitance besides the LNA's gates was under-counted, and the gain at ff_hot fell to 18.1 dB.
     - high
     - The LNA takes 402 uA at tt and the buffer with its bias 50 uA, and the whole input is simulated.
     - ``noise`` and ``ac`` benches at every corner
   * - R18
     - The gain spans more than the window between the 18 dB floor and the ring's ceiling across the crossings.
     - high
     - The 1 x 1 um MIM, with the floor taken at ff with cap high and the ceiling at sf with cap low.
     - Corners: 19.31 to 21.16 dB on the extracted core. ``make crossings`` ran every block's bench at seven crossings (``doc/crossings.rst``), with the figures given in the datasheet's section 9. With the first native follower two crossings fell to 17.76 and 17.77 dB, and the four attempts that closed them are kept in ``doc/attempts/``.
   * - R19
     - A 1 GH hold from ``lna_out`` to ``lna_in`` is a second feedback path with a 31 Hz resonance that any loop probe reads.
     - medium
     - The hold runs from ``lna_in`` to a DC source at its operating point. The loop bench cuts the loop at ``lna_out`` in two copies of the channel, one with ``lna_in`` driven and one with ``lna_out`` driven, so the return path counts Cgd.
     - ``loop``: two more channels give Cf and C_INNER + Cp + Cf from the currents of DC-held nodes, and the own row ``loop_formula`` holds t0 to the formula within 1 dB. It agrees to 4e-5 dB at every corner on the extracted core. The third round found that this row cannot fail (R36).

The two cases from a second reading of the plan are resolved as follows.

- The assembled core is never checked or extracted (R11): fixed. The core is drawn, listed with its layout, and signed off in its own configuration.
- SW2 opens while the PMUT still rings (R12): fixed in the PMUT model and the frame, covered by the echo bench's ``ring_v`` and the recovery row.

The third round read the drawn core, its benches and its model again, and then the column's plan. Its findings on the drawn core, the model, the supply, the documents and the column are fixed here. The column is covered on its extracted layout.

.. list-table:: Third round
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The noise at ss_hot was 7.94 uVrms against 8 on the extracted core, and 8.00 once the level shifter's on pull-up on ``ser_g`` was counted with tnoimod 0, so any change in extraction or models flipped the row.
     - high
     - Every 5 V device on at zero drain voltage in the receive state gets tnoimod 0, found in the netlist from a first operating point (SW1's series switch, both shifters' drivers and latch devices), and the bench fails where an expected device is missing. The LNA is 24.4/0.5 um NMOS and 16/0.5 um PMOS.
     - ``noise`` on the extracted core: 6.48 uVrms at ss_hot with 14 devices altered, and the own row ``noise_margin`` (at most 7.4 uVrms at every corner) in ``signoff/loirx_rx.toml``
   * - R21
     - At ff_hot the LNA NMOS drain strap, one 0.23 um metal1 column, carried 716 uA, 3.1 mA/um against the kit's 2.8.
     - high
     - Every LNA diffusion column is 0.36 um of metal1, and the out straps and bus are 0.8 um of metal2.
     - ``em`` bench: 0.388 mA on each 0.36 um column at ff_hot, 0.385 of the limit, and the own row ``em_ratio`` (at most 0.5 at every corner)
   * - R22
     - Every via2 and via3 of the core was one cut, the LNA's at 0.72 to 0.79 mA against 0.48 mA a cut, and its 0.3 um metal2 ground ran at 85% of its limit.
     - high
     - 2 x 2 via arrays and 0.8 um runs on every supply and LNA path, with the widths and cut counts held in named variables of the layout scripts.
     - ``em`` bench, which reads the same variables: worst 0.444 at ff_hot (the four-cut via3 drops and SW1's ground via2)
   * - R23
     - The noise of ``ser_g`` reached the input through SW1's gate capacitance, about 6% of the noise power at ss_hot, and the noise bench did not count it.
     - medium
     - The shifter has a 5 V output driver (4/0.5 over 2/0.5 um), whose on device holds the gate with an eighth of the latch pull-up's resistance.
     - ``noise`` at ss_hot prints each group's share: ``ser_g`` and ``shu_g`` together 1.26%. ``lshift_flip`` at fs_cold: 0.35 and 0.77 ns, far inside the 104 ns gaps
   * - R24
     - The supply's transfer to ``out`` was bounded by no bench or line of the datasheet. At 2.4 MHz vdd reaches ``out`` at about a third of the signal gain.
     - medium
     - A ``psr`` bench prints both rails' transfers over the signal gain and the white rail noise that adds 2 uVrms at the source, at every corner. The datasheet states 4.5 nV/rtHz on vdd and 15 nV/rtHz on vddhv.
     - ``psr``: vdd 0.26 to 0.30 of the signal gain and vddhv 0.107 to 0.111, limits of 6.58 (ff_hot) and 18.06 nV/rtHz, held by the own rows ``rail_noise_vdd`` and ``rail_noise_vddhv``
   * - R25
     - The follower's output range after SW2's pedestal was not stated.
     - low
     - A ``range`` bench prints the headroom to vdd and the echo pressure for 1 dB compression of the echo gain.
     - ``range``: 0.329 V of headroom and 12.0 kPa at 1 dB compression at sf_cold, 14.7 kPa at ss_hot, held by the own row ``echo_range`` (at least 670 Pa)
   * - R26
     - The SNR was built on the model's own noise, which reads below the transistors' ``.noise``.
     - medium
     - The SNR takes the transistor channel's ``.noise`` spectrum at ``out`` through the band-pass, with the model's own noise printed beside it.
     - ``model``: 27.48 dB at ss_hot on ``.noise`` against 27.58 on the model's noise
   * - R27
     - Four mutations of the model passed every test.
     - medium
     - Known-answer tests for each figure of the model.
     - ``tests/test_model.py``: the output noise times sqrt 2 and the missing band-pass each fail seven tests, the doubled PMUT noise power one or two, the doubled echo five (each mutation tried on a copy)
   * - R28
     - The model's command accepted four corner files of five and a corner given twice, and a truncated block run failed with numpy's own message.
     - medium
     - Each refused with a message naming the file and, for a text file, the line.
     - ``tests/test_model.py`` with the cases in ``tests/cases/model/``
   * - R29
     - The results table took its sources from a table in the code, and rows that signoff ran on a schematic were called extracted.
     - low
     - The source of each figure comes from the netlist label that signoff writes for the run and the bench that the row reads, and the datasheet's transient rows say that signoff labels them schematic.
     - ``tests/test_results.py``, ``doc/results.rst`` from ``make datasheet``
   * - R33
     - The recovery figure read one point at the check, which falls near a zero crossing of the PMUT's ring, and the worst deviation within half a period was 6.0 mV at ff_hot. The drift at ff_hot came from leakage on the floating input.
     - high
     - The figure is the worst phase: the offset from the reference mean plus the 2.4 MHz amplitude, fitted over one period centred on the check. The off SW1 shunt, 39 of the 44 pA that left the floating input at ff_hot, is now 6/4 um and leaks 0.7 pA.
     - ``echo`` on the extracted core at every corner, since the fourth round with the decaying-ring fit of R41: 2.68 mV at ff_hot to 3.14 mV at ss_hot, the locked recovery row and the own row ``recovery_margin`` (at most 4.5 mV at every corner)
   * - R34
     - The start-up row took settling times and never the state, so a channel with its shifters' outputs exchanged powered up with the PMUT on the LNA and passed.
     - medium
     - The start-up bench fails unless ``shu_g`` ends within 50 mV of vddhv, ``ser_g`` within 50 mV of 0 V and ``lna_out`` within 5 mV of ``lna_in``.
     - ``startup`` at every corner, and the planted fault ``shifter_outputs_exchanged_at_startup``, which it catches
   * - R35
     - The reset loop was probed only with the series switch on, while the burst state had about 6 degrees less.
     - medium
     - The loop bench probes the reset loop in both states and reports the worse. A double-injection probe agreed with the cut within 1.7 degrees at five corners.
     - ``loop``: 57.8 degrees at ff_hot (burst state) on the extracted core, the worst corner, and ``col_loop`` with ``col``
   * - R36
     - The ``loop_formula`` row could not fail, since its capacitance channels measured the return channel's own divider.
     - medium
     - A, Cf, Cp and C_INNER come from copies of their own, and the return channel with its hold is compared with a DC-held copy from 1 Hz up. The row's figure is the larger of the two errors.
     - ``loop``: 4e-5 dB at worst on the clean deck of the fourth round. On copies of the deck, Cgd left out of the probe gave -7.4 dB, Cf from the MIM alone +12.5 dB and the hold from ``lna_out`` -59.6 dB, each a miss
   * - R37
     - The mismatch run reported no spread of the output's DC level.
     - low
     - The echo post prints ``out_dc_v``, so the six mismatch samples show its spread.
     - ``echo`` at tt: 1.2154 to 1.2204 V over six samples, against 0.60 V of headroom
   * - R30
     - A pfet_01v8 power gate in triode is dominated by its flicker noise at 2.4 MHz, so a gate sized by 4kTR gives four times its share, and the size that fixes it leaks past the standby budget at ff_hot.
     - high
     - A pfet_01v8_hvt header of 400/0.15 um at the LNA's PMOS source, sized from a ``.noise`` run at ss_hot, with nothing new on ``lna_in``.
     - ``col_noise`` on the extracted column: the power gate gives 0.045% of the noise power at ss_hot (0.024 uV2 on the schematic, with 11 ohm and 2.9 mV of drop). ``col_standby``: 0.503 uW of standby for one tile at ff_hot against 1 uW, read by rail through the tile's own meters in one transient (499 nW from vdd, 4.0 nW from vddhv). Nearly all of it is the gating logic's and the shifters' leakage, not the power gate's, whose own share the fourth round put at 4.2 nW
   * - R31
     - The select switch sits in the reset loop, and a low-resistance select puts all of ``col`` on ``lna_out``, the loop's second pole, which a pole bound alone does not catch.
     - high
     - The select is 1.2/0.15 and 2.4/0.15 um, inside the window: 2.41 kohm at sf_cold (the 2/4 um gate of the plan read 1.32 kohm there on the schematic) and 47.2 kohm at fs_cold, whose pole with ``col`` is 40.4 MHz on the extracted column.
     - ``col_loop`` on the extracted column: 62.1 degrees at sf_cold, the worst corner, in the worse of both reset states. ``col_ac``: the pole row (at least 20 MHz) at every corner
   * - R32
     - The column's select and gate cost noise that the core before the third round could not take.
     - high
     - The column is built on the repaired core, with the select and gate budgeted at 2 uV2 at ss_hot.
     - ``col_noise`` on the extracted column: 7.20 uVrms at ss_hot, the select and gate together 1.07 uV2 there. At fs_cold the select's 47 kohm gives 4.0 uV2 within a total of 5.40 uVrms

The fourth round read the drawn column as an integrator meets it, with its rails' resistance, its PMUTs' common return and its LEF views, and the channel's recovery, start-up and loop readings and its model's tests. The findings below are fixed, or listed where a part stays open. Their figures come from ``signoff run signoff/loirx_col.toml`` and ``signoff run signoff/loirx_col_core.toml`` on the extracted column, and from the tests that ``make test`` runs.

.. list-table:: Fourth round
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R38
     - The isolation row read 146 to 160 dB because the extraction holds no resistance, while the neighbours' echo currents return through the shared vss rail, about 72 dB at eight pixels and falling as N squared.
     - high
     - Each shunt returns to ``pcom`` (R46). The isolation bench splits the extracted column's vdd, vss, vddhv and ``pcom`` by tile and places each rail's resistance between the tiles, from the widths that the layout scripts draw and the kit's sheet resistance. The model has a rail term for longer columns.
     - ``col_isolation``: 98.3 to 98.4 dB at the five corners, against the row's 60 dB and the own row ``col_isolation_rails`` of 80 dB. The rail term gives 98.2 dB at eight pixels and 48.9 dB at 128 with the drawn ``pcom``, and 37.8 mohm a tile for 60 dB at 128 (``doc/col_isolation.rst``)
   * - R39
     - The LEF left metal3 to metal5 open over ``lna_in``, where one crossing line puts about 4 mV on ``out``.
     - high
     - Both LEF views block metal1 to metal5 over the whole block except the pins' access.
     - ``tests/test_lef.py`` on both built views, with a planted view that has metal4 open over ``lna_in``, which fails
   * - R40
     - Supply pins were 0.6 um squares that one via3 cut reached, with no USE, so a router read them as signal inputs.
     - high
     - Supply pins are the rails at the block's edge with USE POWER or GROUND, each with room for the cuts that its ff_hot current needs at half the limit; ``inner`` and ``out`` are analog pins with their direction.
     - ``tests/test_lef.py``: the built views pass, and planted views with a pin too small for its current and with no USE fail. The datasheet gives each pin's current
   * - R46
     - A shunt's own ground separates nothing unless the PMUT's common electrode returns with it, and the bench tied every PMUT to the ideal ground.
     - high
     - ``pcom``, a 17.2 um metal5 plate (0.135 ohm a tile), takes every tile's PMUT common and shunt source and joins vss at the foot only. The isolation bench references each PMUT to its own tile's ``pcom``, gives the outer electrode an echo of its own behind C_OUTER, and returns the pulser at the foot. A second case has each tile's shunt and PMUT on its vss.
     - ``col_isolation``: 98.3 to 98.4 dB with ``pcom``. The vss case reads 97.6 dB at fs_cold, 0.7 dB worse, and 101.5 to 123.0 dB at the other corners, better, because the far tile's vss moves 27 dB more than ``pcom`` but the LNA rejects a ground move shared with its own PMUT by 26 to 52 dB. The own row ``col_isolation_return`` is pending. What ``pcom`` removes is the burst and echo current in the LNAs' ground: the far LNA's vss moves by -122.9 to -128.9 dB of a neighbour's source with ``pcom``, against -71.2 dB with the shunts on vss
   * - R49
     - A LEF whose supply pins are whole rails lets an integrator feed vss at the far end, through every LNA's ground.
     - medium
     - The column's supply and ``pcom`` pins lie at its foot edge alone, with the rest of each rail under obstruction, and ``out`` leaves at the foot too.
     - ``tests/test_lef.py``: a planted column view with vss at the far end fails
   * - R50
     - The drawn column stacked its tiles at their own 63.8 um, so its rails and ``col`` were 20% short of an array's.
     - medium
     - The tile is 80 um tall, the PMUT's pitch, and the isolation bench reads the tiles' places from the drawn column.
     - ``loirx_col_core``: DRC and LVS of the 57 x 674 um column. The burst's two ends are stated in the echo bench and the datasheet, and the row judges the four-period end (R41)
   * - R41
     - The recovery figure moved by a factor of two for every 0.2 us that the check moved, and its constant-amplitude fit turned the ring's decay into offset.
     - medium
     - The figure is the envelope of a decaying ring, fitted over one period centred on the check with its decay and frequency free, plus the offset from the reference mean, each printed. The row judges it 2.5 us after the burst's end at cycle 32, and the readings 2.5 us after the last drive edge (cycle 28) and 0.2 us before the check are printed beside it. The datasheet plots the envelope against time at every corner.
     - ``echo`` at every corner: 2.68 to 3.14 mV, of which -0.39 to -0.59 mV offset, with a fitted decay of 292 ns; 4.95 to 5.94 mV after the last drive edge and 4.82 to 5.79 mV 0.2 us early. ``tests/test_measure.py``: decaying tones of known envelope and offset in both signs, a growing ring and a moved check
   * - R42
     - The start-up clock started at a constant in the Python, so settling inside the 1 us ramps read 0 ns, and no slow rail was tried.
     - medium
     - Settling is timed from the later rail's own 99% crossing in the traces, with 10 ns steps in both orders, the sequencer in reset from the start, and a third case with vdd last over 100 us judged on the safe state alone.
     - ``startup`` at every corner: 257 to 266 ns, most of it the sequencer's six reset edges after vdd. The planted fault ``shifter_outputs_exchanged_at_startup`` is still caught at every corner
   * - R43
     - Three mutations of the model passed every test: the band-pass's width negated, the PMUT's damping negated and the recovery time scaled by 1e6 for 1e9.
     - medium
     - Tests that the echo is silent before it arrives and peaks after the burst by the group delay, that the band-pass's and the PMUT's phase fall through the band, and that the recovery time is printed in nanoseconds.
     - ``tests/test_model.py``: on copies, the negated width fails three tests, the negated damping three and the wrong scale one
   * - R44
     - The review's covering figures had not followed the design, such as R9's Cp and model noise.
     - low
     - The covering figures are taken again from the runs of 2026-12-23, after the LNA's NMOS went to L 0.35 um.
     - This table, from ``signoff run`` of the four configurations, ``make crossings`` and the block commands of section 3
   * - R45
     - The reset loop's margin was 54.1 degrees at ff, -20 C, 1.98 V, where no corner or crossing ran it, and the receive loop at tt missed its crossing by 0.14 dB and reported 180 degrees.
     - low
     - ff at -20 C and 1.98 V is a crossing of both the channel and the column. Where the receive loop does not cross, the row takes the margin at the loop gain's peak, with the peak beside it.
     - ``loop`` at every corner: 165.4 and 166.6 degrees at the peak at tt and ff_hot (-0.12 and -3.06 dB), 135.9 degrees or more where it crosses. ``make crossings`` at ff, -20 C, 1.98 V: 56.9 degrees on the channel (54.1 before the LNA's NMOS went to 0.35 um), and 68.4 degrees on the column (``col_loop``)
   * - R51
     - The supply-rejection table repeated the output-range table, and no section said when a ``start`` follows reset.
     - low
     - The table takes the ``psr`` run's rail noise; sections 3 and 7 give the fifth edge after ``rst_n`` rises.
     - ``rail_noise_vdd``, ``rail_noise_vddhv``; the edge read from the RTL

2 Budgets not met
=================

Three design budgets are missed while every row of the specification is met at its corners. They are kept here because the margin that they were meant to give is smaller than planned.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Budget
     - Figure
     - Effect
   * - Coupling between ``lna_in`` and ``lna_out`` wiring, 0.5 fF
     - 1.96 fF between the two nets in the extracted core, with the third round's LNA and its wider metal1 columns
     - About 0.6 dB of gain at every corner. The PMOS follower gives it back, and the gain row keeps 0.99 dB at ff_hot and 0.49 dB at the lowest crossing.
   * - SW2 pedestal at ``lna_out``, 30 mV at every corner
     - 39 mV at sf_cold, 27 mV at tt, read from the echo run as the output step when SW2 opens divided by the follower's gain
     - The LNA's receive bias moves by 39 mV, far inside its range for a 5 mV echo. SW2's off conductance is below the solver's floor, so the pedestal adds no drift. The recovery offset at sf_cold is 1.04 mV, the same as at the other corners.
   * - Inner electrode above about -0.4 V while it floats
     - -0.58 V at fs_cold, -0.48 V at tt, -0.47 V at sf_cold, -0.43 V at ss_hot, -0.38 V at ff_hot (echo ``inner_float_min_v``, with the 6/4 um shunt)
     - SW1's drain junctions see up to 0.58 V of forward bias, at -20 C where their current is smallest, for the 104 ns between the shunt's release and the series switch closing.

3 Commands
==========

Each block figure above was made by one bench at one corner:

.. code-block:: text

   signoff sim signoff/loirx.toml lna_open    --corner ff_hot
   signoff sim signoff/loirx.toml lna_open    --corner ss_hot
   signoff sim signoff/loirx.toml lna_open    --corner fs_cold
   signoff sim signoff/loirx.toml buf_follow  --corner sf_cold
   signoff sim signoff/loirx.toml lshift_flip --corner fs_cold
   signoff sim signoff/loirx.toml sw2_off     --corner ff_hot

The channel figures come from ``signoff run signoff/loirx.toml`` on the extracted core, and the core's own figures from ``signoff run signoff/loirx_rx.toml``. The crossings come from ``make crossings``, which runs ``signoff sim benches/crossings.toml BENCH --corner ...`` for each block's bench at seven crossings and writes ``doc/crossings.rst``, and the column's ``col_ac``, ``col_loop`` and ``col_noise`` benches on the extracted column at the same crossings into ``doc/col_crossings.rst``. The echo run's CPU time was read with ``/usr/bin/time`` on the ss_hot run deck, with ngspice on one thread.
