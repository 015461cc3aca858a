Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers given only the
requirements and the plan, who worked concrete cases through it and reported the
faults they could show. A second review of the plan added four cases. The table
keeps each finding, how the design answers it, and the run or test that covers
it today. Where a part is not built yet, the row says so, and the item stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Lock was flagged only after 32 alternating tracker decisions, so
       ``lock_cycles`` could never fall under 33 cycles against a limit of 20,
       and bang-bang decisions with loop latency come in runs anyway.
     - blocks lock rows
     - ``dorilo_lock`` flags lock after 8 pulses of steady polarity with no run
       of more than 4 equal decisions, and drops it on a polarity flip or 64
       equal decisions.
     - ``lock_typical`` in the acquire deck at tt; ``tests/rtl`` lock cases.
       Other corners and the model: not built yet.
   * - 2
     - The tuning range follows 1/RC, which moves by 0.69 at ss and 1.56 at ff,
       so a 2.0 GHz bottom at tt becomes 3.13 GHz at ff, and the bank grows
       with ``cap_scale`` while device capacitance does not.
     - blocks ``band_low`` at ff
     - Bands planned for about 1.8 to 7 GHz at tt; fine span at least 1.8 times
       the largest band step; the band saturates and never wraps.
     - ``tuning`` bench at every corner, -40 and 125 C. Crossing runs: not
       run yet.
   * - 3
     - A short across node A leaves node B's state, so one pulse corrects at
       most 90 degrees less the phase advanced during the pulse. The ceiling at
       N = 18 is 1.39%, and a 3% remainder with a 5 ps freeze gives 0.96%.
     - blocks ``lock_range``
     - Four pulse widths. On the tank at tt, V_A is left at 25%, 5.7%, 0.6%
       and 0% of its amplitude at release for width codes 00 to 11, so 1%
       needs code 10 (12 ps); the logic's default is still code 01.
     - Injection bench with the correction curve: not built yet.
   * - 4
     - The correction repeats every 180 degrees, so the tank can lock rising or
       falling, and a detector that assumes one polarity walks the tracker off.
     - blocks lock from one sign
     - ``sampler_b`` reads the sign of V_B inside the pulse and the tracker
       multiplies its decision by it.
     - Acquire deck from +90 degrees in CI and once from -90 degrees (see the
       README). Model runs: not built yet.
   * - 5
     - At full collapse the crossing after release is set by the pulse, so a
       sampler on that edge is blind and the tracker settles anywhere within
       the pulse width (about -24 dBc at 4 GHz).
     - blocks ``spur``
     - One pulse in 4 is skipped, and ``sampler_a``, strobed by a replica of
       the release edge, reads the free-running crossing in that cycle.
     - The acquire deck counts decisions of the wrong sign against the
       waveform. The release comes two inverters after the strobe's tap, so
       the sampler balances near the no-work point; at 2 ps steps the spur at
       ss is -39.3 dBc. Steady spur deck: not built yet.
   * - 6
     - The band search leaves fine at mid-scale, up to half a band step from
       the target, beyond what a bang-bang loop pulls in.
     - blocks ``model_start``
     - A counted fine search to within 0.2% before injection.
     - Not built yet (sequencer searches come with the model).
   * - 7
     - At a band change the bank switches at once while the DAC rail settles
       slowly, and a model updated only at reference edges misses the slip.
     - ``ramp_slips`` could pass falsely
     - Band and fine move together after a pulse; a re-band bench feeds the
       measured kick into the model.
     - Not built yet.
   * - 8
     - ``div_sync`` at injection enable picked an oscillator edge before
       pull-in, and nothing resynchronised after a slip.
     - blocks lock at some ratios
     - The divider is out of the detector path; ``div_sync`` is released when
       lock is flagged and raised again when lock is lost.
     - ``tests/rtl`` lock cases; the acquire deck runs the divider.
   * - 9
     - Every instance draws 10 mV of threshold offset whatever its size, which
       gives about 1.8% duty sigma in a plain converter.
     - blocks ``duty_low``, ``duty_high``
     - The output buffer is built to keep the duty sigma near 1.2%.
     - ``buffer`` bench, 30 seeds at every corner.
   * - 10
     - One loop deck for lock, settling, spur and step needs about 80 cycles,
       near the 30-minute split, and the tuning bench as planned ran 768
       transients.
     - CI overrun
     - Two loop decks side by side (acquire, 30 cycles; steady, 40 cycles);
       one transient per band with the fine code stepped inside it.
     - Every bench prints ``cpu_s``; CI's time is in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - With one pulse in 4 skipped, the pulse after a skip corrects two
       periods of drift. At ss, 4.5 GHz, N = 18 and 1% detuning that is 130
       degrees, past the 90-degree ceiling, so the range held in operation is
       about half of the figure measured with a pulse every period, and the
       re-band budget is a larger share of it than its row allows.
     - ``lock_range``, ``ramp_detuning`` judged on the wrong range
     - ``lock_range`` is to be measured, and ``ramp_detuning`` normalised, with
       the pulse pattern used in operation (one skip in M). Whether to keep
       skipping or to sense detuning without a skip is open.
     - Not built yet; listed in ``signoff/pending``.
   * - 12
     - ``sampler_a`` decides after its strobe, when the switches have already
       opened, so a trim taken then absorbs tank signal as offset (about 31 mV
       after 5 ps at 4 GHz) with the sign of the polarity.
     - ``spur`` at ss
     - ``pulse_gen`` has a hold mode that keeps the switches closed through
       ``sampler_a``'s whole decision, so the trim sees V_A at exactly zero.
     - ``benches/sampler_trim.sp``: with the tank running, the switches held
       and +15 mV or -15 mV in series with the input, the decision flips
       between trim codes 4 and 5 or 11 and 12 at tt (similar at ss and ff).
       The trim sequence in the logic is not built yet.
   * - 13
     - The spur deck starts from codes called settled, and 40 cycles give the
       tracker too few decisions to show where it really settles.
     - ``spur`` could pass falsely
     - The steady deck must find its starting code from the transistor
       sampler's decisions and fail unless decisions of both signs occur
       about equally in its window.
     - Not built yet; listed in ``signoff/pending``.
   * - 14
     - A valid ratio written while locked changes the divider, but the tank
       stays on the old harmonic with lock still flagged.
     - wrong frequency reported as locked
     - A valid ratio change must drop lock and restart the band search, and a
       periodic count of ``div_out`` against the reference must drop lock on a
       mismatch.
     - Not built yet (sequencer and registers); listed in
       ``signoff/pending``.

Review of the first loop on transistors
---------------------------------------

The first loop on transistors was reviewed by reading its netlists, benches,
notes and figures, with one CI run of commit 4731227. The ten faults below were
answered in the design that followed. The figures are from the schematic
(pre-layout) and name their runs, which are kept in the documents cited.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - The oscillator ran on 0.66 mW with every device in weak inversion.
       The rails sat at 0.61 to 0.62 V at ss 125 C, 45 to 55 mV below the
       supply, so the fine DAC lost the rail current and the band plan failed
       at ss and ff.
     - blocks ``band_low``, ``band_high``, ``band_overlap``
     - The rails are fed from vdd through a supply switch, fixed resistors
       and a 10-bit switched-resistor DAC. The highest rail is 0.515 V and at
       least 169 mV is left across the feed at every corner and temperature
       (tuning bench, commit 797174d).
       The core is larger (about 2.4 times the tank capacitance). See the
       document on the oscillator core.
     - ``tuning`` bench at tt, ss and ff, -40 and 125 C, which prints the
       rails, the headroom and every band's fine span.
   * - 12
     - The bias core, the DAC cells and the rail mirrors ran in weak
       inversion, and 11 of 30 mismatch seeds did not oscillate or ran near
       half frequency.
     - blocks every row under mismatch
     - No current in the core is set by a device in weak inversion. The DAC
       switches are fully on in series with ideal resistors. The
       constant-gm bias is no longer used by the core and is listed as not
       built.
     - ``buffer`` bench at ss (30 seeds reach 4.5 GHz); ``make mismatch`` at
       tt and ff, recorded in the mismatch document.
   * - 13
     - Offsets were drawn per device line of a subcircuit, so both gm cells,
       both banks and both samplers carried the same offsets, and parallel
       copies averaged below 10 mV.
     - mismatch figures read better than the circuit
     - ``benches/spice.py`` draws one offset per device per instance path,
       and parallel copies of a device (same gate, drain and source nets)
       share one draw.
     - ``tests/test_spice.py``; ``buffer`` bench.
   * - 14
     - The duty rows were measured with sines standing in for the tank.
     - ``duty_low``, ``duty_high`` unproven
     - The buffer bench drives ``out_buffer`` from ``dorilo_osc`` at 4.5 GHz,
       ss, with every instance of both under mismatch, and each seed finds
       its own band and fine code.
     - ``duty_low``, ``duty_high``
   * - 15
     - The acquire deck accepted its start error within 15 degrees and at the
       180-degree alias, preset the fine code at the searched point, and had
       no slope check.
     - ``lock`` rows could pass falsely
     - The start error is measured at the first release, folded to the nearer
       lock point, and must lie within 3 degrees of 90. The preset is the
       searched code moved by 0.2% of f against the lock point. The run lasts
       20 cycles past the reported lock, with the phase slope of the last 8
       under 0.3 degrees a cycle.
     - ``loop`` bench at tt, ss and ff; -90 degree runs recorded in the loop
       document.
   * - 16
     - The tracker's pull-in (one decision in 4 cycles, steps of 16 down to 1
       LSB) set a lock time of 28 cycles.
     - blocks ``lock_typical``, ``lock``
     - The tracker acquires by successive approximation from a first step set
       by the measured gain, skipping every other pulse while acquiring and one
       in four once its step reaches one LSB.
       With the bank plates parked at the tank's common mode (commit
       6434a54) it locks in 15, 16 and 15 cycles at tt, ss and ff, from +90
       and -90 degrees.
     - ``lock_typical``, ``lock``; ``tests/rtl``.
   * - 17
     - A 48 mV swing on 35 to 40 fF at ss gave about -70 dBc/Hz at 1 MHz and
       3 to 4 ps integrated.
     - risks ``jitter``, fails ``jitter_stretch``
     - The new core has about 2.4 times the capacitance and 1.6 to 2.5 times
       the swing. The jitter budget (impulse sensitivity from charge kicks,
       .noise at frozen phases, measured realignment) is in the model bench.
     - ``jitter``, ``jitter_stretch`` at tt, ss and ff.
   * - 18
     - A note recorded a fix that the committed cells did not have.
     - a figure no run backs
     - The oscillator notes were rewritten for the committed cells, and the
       withdrawn fix is said to be withdrawn. Notes of the first core are
       marked as its history.
     - Read at each review.
   * - 19
     - Benches started four ngspice workers each while signoff ran every
       condition at once: 47 minutes on 8 cores and nearly 300 CPU minutes.
     - CI overrun
     - Every bench runs one ngspice process at a time and prints ``cpu_s``.
       The tuning bench times its windows from bands measured at the
       condition. Its step is held at 4 ps, below the output
       buffer's edges at ff, so no run stops and none is repeated. The CI
       budget is still missed (``ci_budget`` in ``signoff/pending``).
     - CI time and CPU in the README.
   * - 20
     - The acquire deck counted 2 of 7 tracker decisions wrong at tt and 3 of
       7 at ff, judged against the sampler's strobe.
     - blocks ``spur``, weakens ``lock``
     - The check read the wrong edge. Each decision is now judged against the
       release inferred from the pulse, with the sampler's stated dead band
       (2.9, 2.4 and 2.1 ps at tt, ss and ff, plus its trim residual).
     - ``loop`` bench at every corner.

Review of every corner on transistors
-------------------------------------

The loop at every corner (commit 2da63f2) was reviewed by reading its
netlists, benches, notes, pending list and the figures of its sign-off
rehearsals, with one CI run on a clean clone. The plan's injection, bias,
budget and verification sections changed with these findings. No limit was
eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 21
     - No constant-gm bias was built and the rails were fed from vdd through
       resistors, so f moved 0.23% per mV of vdd (tt, band 14). The tracker
       follows about 8 mV/us, so a 2.5 mV step faster than that slips the
       tank at ss, and 1 mV gives about 9 ps of drift a period.
     - no row saw it; no product runs on a 0.7 V +-5% rail like this
     - ``bias_cgm`` is a constant-gm beta multiplier with a start-up and makes
       the reference; ``rail_reg`` regulates vreg (0.574 to 0.613 V over corners
       and temperature) with a 2048-fin pass device and 200 pF; ``fine_dac``
       feeds both rails from vreg through fixed PMOS-plus-resistor shares and
       the resistor DAC. Pushing 0.0050, 0.0085 and 0.0042% per mV at tt, ss
       and ff (supply bench, commit 0ef82ea, schematic).
     - ``supply`` bench at tt, ss and ff (row ``supply_pushing``); ``startup``
       bench at every corner, -40 and 125 C (rows ``bias_start``,
       ``bias_enable``); ``regulator`` bench (``make regulator``, outside CI);
       the ``model`` bench prints the supply's jitter term. The 10 mV step on
       the locked loop comes with the steady deck.
   * - 22
     - With one pulse in four skipped, the pulse after a skip removes two
       periods of drift between flip points 180 degrees apart, so a side holds
       at most 0.69% at N = 18. The bench judged a locked run over 2 cycles
       with a 30 degree repeat, which passes a drift of 7.5 degrees a cycle.
     - blocks ``lock_range``; its best figure was unproven
     - The injection bench locks with a pulse in every period, the pattern the
       next detector runs in operation, and judges each run over 16 periods
       after 8 with a 3 degree repeat and a slope under 0.3 degrees a period.
       The smaller side is 0.826% at ss on the regulated feed (commit 934bc7d). The injection
       model's amplitude state comes with the model.
     - ``injection`` bench at ss (``lock_range_pct``, both sides printed);
       ``lock_range`` stays in ``signoff/pending`` with its attempts.
   * - 23
     - The spur of -30.6 dBc at ss sits at 62.5 MHz, the skip pattern's rate,
       and the tracker balances where ``sampler_a`` decides, 6.6 ps after the
       point where a pulse does no work.
     - blocks ``spur``
     - No pulse is to be skipped in operation, and the detector's decision
       point is to be trimmed to within 1 ps of that point and held there over
       temperature, with a steady deck started in lock.
     - On the regulated feed the loop bench measured -36.53 dBc at ss (cells of
       commit af7c61e, schematic) with the skip pattern still in, so ``spur``
       left ``signoff/pending``; the ``loop`` bench at ss holds it in CI. The
       detector, its trim and the steady deck are the next circuit step.
   * - 24
     - The overlap match is learned at the search's temperature and used at
       another. Band ratios hold over temperature, but the fine span moved
       from 15.3% to 12.2% of f at ss, so a match learned at -40 C lands
       about 1.4% off at 125 C.
     - blocks ``ramp_slips``, ``ramp_detuning`` at ss
     - The always-on PMOS in each fixed share of the regulated feed raises its
       resistance with temperature and so gives the DAC a larger share at
       125 C. From -40 to 125 C the span moves by -0.7 to +1.4% of itself at tt
       and +1.4 to +3.2% at ss, band by band (tuning bench, commits 934bc7d and
       0ef82ea, schematic), against 3.5%.
     - ``tuning`` bench prints every band's span at -40 and 125 C at every
       corner. The re-band bench with the match learned at the other end comes
       with the logic.
   * - 25
     - ``ramp_detuning`` allows 30% of the lock range, 0.17% at 0.566%, while
       the tracker's held offset and the bank's off-bit settling already add
       to 0.21 to 0.23%.
     - blocks ``ramp_detuning`` at ss
     - The bank's off bits settle to within 0.0008% (ss, bit 3) and 0.0012% (ff,
       bit 5) of f by the next pulse on the regulated feed (re-band deck,
       commit 624929e, schematic), so the off-bit term is gone. The held
       offset and the lock range follow the detector.
     - ``benches/reband.py`` at ss 125 C and ff -40 C (``make reband``,
       outside CI).
   * - 26
     - A clean clone of commit 2da63f2 took 131 CPU minutes and 32 minutes on
       8 cores, and 85 minutes pinned to 2 cores; the planned steady deck,
       the model's fits and three more faults would add about 150 CPU
       minutes.
     - no landing on a smaller machine
     - One ngspice process a bench, the new benches kept short (supply about
       35 CPU s a corner, the supply term about 13 s); the loop's time points and
       the specification's two runs come with the detector step.
     - CI time and CPU in the README; ``ci_budget`` in ``signoff/pending``
       while it is missed. With the regulated feed a clean clone of commit
       19e1298 took 71 minutes and 362 CPU minutes on 8 cores.
   * - 27
     - The crossings (slow and cold, fast and hot at low supply, passives
       against transistors) were never run, and the divider only at 4 GHz.
     - the corners are not closed
     - Each block's shortest bench is to run once at the crossings, the
       divider at the band search's highest frequency (about 5.4 GHz at ss
       -40 C) and at 3.0 GHz at ff 125 C.
     - Not run yet; the crossings document comes with the detector step.
   * - 28
     - The jitter budget's realignment factor (1.12 at tt) was in effect a
       two-point slope taken 10 to 22 ps from the crossing at a 0.3% detune,
       not at the lock point held in operation.
     - the oscillator's share of jitter understated by about a tenth at tt
     - The factor is to be taken on the operating pattern at the lock point
       the tracker holds, as a regression over at least 8 pulses with errors
       of both signs, printed with its spread.
     - Built with the every-period detector (next step); the model bench
       still uses the two-point figure.

Review of the every-period plan
-------------------------------

The plan's every-period injection, detector trim, bias and budget changes were
reviewed by reading and arithmetic against the design of commit 2da63f2.
Nothing was simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 29
     - The 1.09% budget left out the tank's speed-up while its swing
       recovers: the single-pulse curve at ss peaks at +45.0 degrees for an
       early tank and -103.7 for a late one, so with every period injected
       the early side holds 0.69%. 1.09% needs about 71 degrees.
     - ``lock_range`` unmet after the change made to meet it
     - The regulated current feed lifts the early peak at ss to +54.6 degrees
       and the smaller side to 0.826% (+0.826% held, -0.946% held; injection
       bench of commit 934bc7d, cells of commit f1172c1, schematic). neg_res at
       56 fins and longer pulse widths gave 67.8 degrees on the resistor feed
       but make the skipped-cycle sampler decide wrongly at ss; a rail held by
       voltage through 30 Ohm gives 86.9 degrees but narrows the fine span by
       37% of itself over temperature (note "Oscillator: a voltage-held rail
       feed, studied"). Neither is taken in; the rest of the phase gain is the
       rail's response to the collapse (ideal rails give +98 degrees).
       ``lock_range`` stays open.
     - ``injection`` bench at ss, both edges with every period injected;
       ``tuning`` bench prints frequency against swing (``am_pm_30_pct``,
       ``am_pm_60_pct``) at every condition.
   * - 30
     - A trim made against the skipped-cycle reading copies that reading's
       offset (6.6 ps at ss), and a trim made in one polarity or at one ratio
       is wrong in the other (1.6 ps between polarities, 2.5 ps between N = 12
       and 16); a ``div_out`` reading multiplied by the polarity makes the loop
       positive in one polarity.
     - ``spur`` after every start-up; lock in one polarity with the ``div_out``
       way
     - The trim is to balance a reading one period after a pulse against one
       two periods after, which holds only at zero drift whatever the
       detector's offset, with one trim per polarity and per ratio.
     - The trim bench comes with the detector (next step).
   * - 31
     - With a decision every period the code lags its decision by one period,
       so a successive approximation acts on stale signs (lock at pulse 26
       instead of 8) and the locked loop holds a +-3 LSB limit cycle.
     - ``lock_typical``, ``lock``; an unbudgeted tone
     - Decide on alternate periods while acquiring, or pipeline the search;
       set the gear and the lock detector's run limit from the limit cycle at
       the real lag.
     - RTL with the detector (next step); the loop today still decides in
       skipped cycles.
   * - 32
     - The overlap match cannot be rescaled while locked (``div_out`` counts
       the same whatever the span, and a count with injection off slips), so
       finding 24 stands unless the span itself holds.
     - ``ramp_slips``, ``ramp_detuning`` at ss
     - As finding 24: the span holds within 3.5% of itself over temperature, so
       the match learned at one end holds at the other without a rescale.
     - ``tuning`` bench span at -40 and 125 C at every corner.
   * - 33
     - On 2 cores a clean clone runs 0.65 minutes of wall time per CPU minute,
       and the acquire run holds about 385 time points a ns, so a 40-cycle
       steady deck at three corners alone passes the budget.
     - no landing on a 2-core machine once the steady deck is in
     - At most 135 CPU minutes on 8 cores; the steady deck at ss alone; the
       loop decks at no more than 200 time points a ns.
     - The steady deck and the 200-point decks come with the detector step;
       CI time and CPU in the README.

Detector review
---------------

The detector proposal (``doc/detector.md``) was reviewed by a reviewer given
only the specification, the plan and the note, who worked the note's cases
through it. Nothing was simulated in that review. The note's arithmetic was
found consistent, and the faults below lie in the design and the sequence. Their
figures are the note's, or estimates made from them. The scheme is to be revised
against these findings before any cell is drawn, so every fix is proposed and
every run is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 34
     - ss, N = 18, trimmed at -40 C and run at 125 C. The bridge (26.0 ps)
       holds the pulse width (24.3 ps), an inverter delay that nothing else in
       the bridge tracks, while the network's ideal passives hold the lead at
       26.0 ps, so every ps the bridge moves is a ps of decision-point error.
       The note allows 0.5 ps (1.9% of the bridge). A 10% change of the width
       is 2.4 ps, and the supply moves the bridge by about 0.4 ps per 10 mV, a
       term the budget lacks (estimates). With finding 35 this passes the
       2.45 ps that -35 dBc at 4 GHz leaves for drift. Fast start, rate select
       and wake reuse stored codes at another temperature, and a steady deck
       that finds its code at its own temperature will not show the fault.
     - blocks ``spur`` at ss over temperature
     - Proposed: track the lead in operation with gated skips, one pulse in
       64 and only while the last 8 decisions show no run over 2 and no
       re-band is pending. The reading two periods after a pulse is compared
       with the one before it, and the fine lead moves a step per 8 net
       disagreeing pairs (a 3.9 MHz tone of about -70 dBc, estimate). This
       reverses finding 23's rule that no pulse is skipped in operation, so
       the plan must be reviewed with it. Without skips, the lead trim is re-run
       when the temperature code moves by a set amount (about 300 cycles out
       of service).
     - ``pulse_gen`` and ``sampler`` benches at tt, ss and ff, -40 and 125 C,
       0.665 and 0.735 V, printing the width, strobe lead, aperture and
       bridge. The model trimmed at -40 C and ramped to 125 C and back in
       1 ms, tracking on and off (decision point within 1 ps of the null, no
       slip). The steady deck at ss, 4 GHz, 125 C from the code found at
       -40 C, without skips and with one in 64. Not built yet.
       Measured since: ``benches/pulse_gen.sp`` with the corner's models,
       supply, temperature and scales (schematic, deck of commit 5b2c193,
       run outside CI) gives width code 10 at 20.2 ps at ss -40 C and 24.3 ps
       at ss 125 C (+20%), 24.9 ps at 0.655 V and 125 C, and 11.2 and 13.1 ps
       at ff -40 and 125 C. The bridge moves by about 4 ps over temperature,
       eight times the allocation, so the scheme as proposed fails this case.
   * - 35
     - ss, N = 18. A sampler with about 40 mV of offset (3 sigma of the input
       pair's 14 mV) lands below code 16, so the PMOS-switched 1.3 fF of bit
       4 on side_n works against NMOS-switched bits on side_p. A capacitor
       trim acts through the sense amplifier's integration and follows the
       tail current and overdrive over temperature. The note allows 0.6 mV at
       x (0.15 ps), 1.5% of the 40 mV trimmed, while a 10% change is 4 mV, or
       1.2 ps at 3.5 mV/ps (estimates). The network's attenuation doubles the
       offset in time against sampling node A.
     - blocks ``spur`` at ss over temperature
     - Proposed: the tracking of finding 34 removes the drift. Besides,
       sampler_a's input pair is built from eight repeated instances a side
       (about 5 mV sigma, 20 mV at 4 sigma), and the same NMOS-switched bits
       sit on both sides with a sign bit, so a code near zero carries no large
       switched capacitance.
     - ``sampler`` bench at tt, ss and ff with 30 fixed seeds, each trimmed
       at -40 C and read at 125 C with the same code, and the reverse (worst
       of 30 at most 0.6 mV at x). Not built yet.
   * - 36
     - Both polarities at ss, N = 18 and ff, N = 12. The offset trim leaves 3
       to 6 mV at x, which sets the two polarities' nulls 1.7 to 3.5 ps apart
       at ss, 4.5 GHz (4 to 8 fine steps of a 7 ps span) and 2 to 4 ps apart
       at ff, 3 GHz (of 5.2 ps). The second polarity keeps the first one's
       branch and the fine span is only 1.13 branch steps, so its fine lead
       runs off the span in 25 to 50% of parts at ss, 38 to 77% at ff and 57%
       in the note's own 7 mV case (estimates). 3 ps left off the null gives
       about -34 dBc at 4 GHz, in whichever polarity a start acquires.
     - blocks ``spur`` in one polarity, at random
     - Proposed, one or more of: a branch stored per polarity with the coarse
       step run again for the second, a five-bit fine lead (about 2.3 branch
       steps), or a finer offset trim (about 1.5 mV a code) that keeps the
       polarities within 1 ps. A fine lead ending at 0 or 15 is flagged
       (finding 42).
     - The model trim at ss, N = 18 and ff, N = 12 with the offset at x
       swept from -12 to +12 mV and the first landing swept across the span
       (no saturation, each polarity within 0.5 ps of the null). The
       transistor trim bench at ss, N = 18, 25 C with the first polarity at
       fine code 13. Not built yet.
   * - 37
     - N = 18, ss, a tank held at +0.8% (51.8 degrees a period against the
       54.6 degree early peak), as after a frequency step. It sits about 2.8
       degrees from the flip, where the frozen V_B is about 12 mV of a 240 to
       300 mV peak. sampler_b is tied to code 16 and keeps its whole offset
       (14 to 22 mV sigma), so about 20% of parts at 14 mV misread the
       polarity. The decision inverts, the fine code rises, the tank moves
       nearer the flip and slips, and ``dorilo_lock`` reports a polarity flip.
       With a 71 degree early peak and 1% detuning, 3 to 12% still misread
       (estimates).
     - blocks ``lock_range`` at its 1% case; false loss of lock
     - Proposed: sampler_b is trimmed with its inputs held (``osc_en`` low
       during the bias settle, the same 37-cycle successive approximation).
       The tracker's sign and the lock detector act on a polarity change only
       when two successive pulses agree, and the code holds for that period.
     - ``injection`` bench at ss, 4.5 GHz, N = 18, -40 and 125 C, single
       pulses stepped across the early flip in 1 degree steps with
       sampler_b's offset at +56 and -56 mV. The model at 0.8% and 1.0%
       detuning with the same offsets (no slip, no false loss of lock). Not
       built yet.
   * - 38
     - The lead trim at ss, N = 18. The tracker balances the one-period
       reading in steps of 0.8 ps of drift, so without noise the drift
       alternates between the grid points either side of d, the decision
       point's offset from the null. A pair disagrees only when the grid point
       on the null's side lies within d/2 of d (about 28% at one fine step),
       and any d under 1.6 ps can leave no disagreeing pair. The lead then
       stalls, the successive approximation meets ties with no rule, and a
       4 LSB gear widens the dead zone to 6.4 ps. ngspice transients and the
       model are noiseless, so both show the dead zone or pass by luck, and
       silicon rests on about 0.4 to 0.6 ps of reading noise that is only
       estimated. The settle step stores the last code of a random walk.
     - blocks ``spur`` (the 0.5 ps trim item); the trim bench proves nothing
     - Proposed: a fine-code dither of up to 3 LSB with zero mean from a
       fixed-seed LFSR during the lead steps, applied just after the pulse so
       that both readings of a pair share it. The gear is forced to one LSB
       before the coarse lead step, and the mean of the settle codes is
       stored.
     - The model trim at ss, N = 18 and ff, N = 12, reading noise off and on
       (fixed seed), the offset at x swept from 0 to 8 mV in 0.5 mV steps
       (within 0.5 ps of the null with noise off). The transistor trim bench
       judged with the dither on. Not built yet.
   * - 39
     - The lowest branch (7.5 kOhm on 3.6 fF, 27 ps nominal) is exactly the
       need at ss, N = 18, and the highest (317 ps) exactly that at ff,
       N = 12, while the fine lead reaches upward only. x's wire load (0.9 ps,
       1.8 ps doubled), an input capacitance above 1 fF, a longer bridge when
       the trim runs at -40 or 125 C, a larger margin for delta, or the 38.2 ps
       pulse each push the need out of range. The code then sticks at the end
       with no flag.
     - blocks ``spur`` at ss, N = 18 and at ff, N = 12
     - Proposed: one more branch at each end (about 5.3 and 125 kOhm), with
       every corner's need near mid-span at both temperatures and doubled wire
       load. The network's loss peaks at omega R C_tot = 1 (16 uS), so a lower
       R adds no new maximum.
     - Detector bench at ss, 0.665 V, N = 18 and ff, 0.735 V, N = 12, at
       -40 and 125 C with wire loads of 1 and 2 times, printing the branch and
       fine lead at the null and the margin to each end (at least one branch
       step). Not built yet.
   * - 40
     - ss, N = 18. The note does not say which branch is loaded during the
       fine search, and the default branch is known only after the band
       search. A fine search two branch steps away hands over 0.2% + 0.32% =
       0.52%, 67 degrees over a skipped pair against the 54.6 degree early
       peak, so the first pairs of the pull-in slip. With zero high, x is
       shorted and each side of node A sees 2 fF instead of about 1.39 fF,
       about 0.48% of f (estimate), which is harmless in the band search but
       not in a count that is kept.
     - blocks ``model_start``
     - Proposed: the default branch and the fine lead's mid-code are loaded
       after the band search and before the fine search, zero stays low in
       every fine count, and the fast-start check counts with the stored lead
       codes loaded.
     - The logic bench asserts that branch and fine lead change between the
       fine search and injection enable only through the coarse step. The
       model start-up at ss, N = 18 prints the frequency error at injection
       enable and the largest drift over a skipped pair against the early
       peak. Not built yet.
   * - 41
     - ss. The bridge holds the pulse width, which is a register, while lead
       codes are stored per ratio and polarity only. Code 10 gives 24.3 ps and
       the early side's wider pulse 38.2 ps, so one width write moves the
       decision point by several ps up to 13.9 ps, past the 7 ps fine span.
     - blocks ``spur`` after a width write
     - Proposed: a width write while locked drops lock, re-runs the lead trim
       for the current ratio and marks the other ratios' lead codes stale.
       Storing lead codes per width is the alternative.
     - A logic bench case writes the width while locked and expects lock to
       drop and the lead trim to run again. The model prints the decision
       point against the null before and after. Not built yet.
   * - 42
     - Three cases end silently: a fine lead at 0 or 15 after the settle
       step (findings 36 and 39), a null more than two branch steps from the
       default, and a slip that does not bring the other polarity, after
       which the note repeats the slip with no bound. The plan's
       calibration-failed state covers only band and fine codes.
     - blocks calibration (``logic_scenarios``, calibration that cannot
       succeed)
     - Proposed: a lead-failed flag per ratio and polarity, raised on a rail
       code or a branch search that runs out. The slip is bounded to two
       retries (0.3%, then 0.45%) before the flag, and the sequencer ends in
       the calibration-failed state with the last codes kept.
     - The logic bench around the model with the bridge 10 ps beyond the
       branch range, and with the slip gain halved, printing the final state
       and flags. The Icarus reset test covers the new states. Not built yet.
   * - 43
     - The note converts one offset code (6 mV) at node A's 7.5 mV/ps to
       0.8 ps, but sampler_a sits on x at 3 to 4 mV/ps, so a code is 1.5 to
       2 ps.
     - understates findings 35 and 36
     - Proposed: the figure is corrected, and the polarity separation and the
       fine span needed are derived from it.
     - No run; an arithmetic correction to the note, made in its revision.

The review also lists figures and rules the note lacks, with the bench that
would supply each where there is one:

- delta, the difference between a skipped and a pulsed reading, at tt, ss and
  ff, -40 and 125 C (detector bench). A trim pattern of pulse, pulse, skip
  would remove it outright.
- sampler_a's input capacitance at -40 and 125 C (``sampler`` bench), of
  which the network's budget allows about 0.03 fF.
- The select switches' resistance at ss, -40 C, where the gate overdrive is
  small (``lead_net`` alone).
- Node A's third harmonic at -40 and 125 C, since the network advances it by
  16.8 degrees instead of 42.1, about 0.66 ps for each 1% change (detector
  bench).
- The tank phase left one and two periods after a single pulse, which must be
  under 0.25 degree at N = 12 (``injection`` bench).
- The null at 3 GHz and on the bands either side of a re-band, at -40 and
  125 C (``injection`` bench).
- Which lead code a fast start loads before the polarity is known, and after
  a slip in operation (logic bench case).
- The coarse step's stop rule and what a successive-approximation bit does
  with no disagreeing pair.
- The default branch's error at the crossings, which the trim survives up to
  about 9.7 ps (detector bench).
- The CPU time of the transistor trim, about 2.4 h a case at the plan's
  22 ms a time point for 500 instances, so the transistor trim is a make
  target and CI runs the model's trim, which must carry delta, the bridge's
  coefficient, reading noise and the dither.
- strobe_angle against the aperture over temperature (``pulse_gen`` bench).
- kT/C noise, about 0.44 to 0.55 ps rms a reading against the note's 0.35 ps
  (estimate), which helps the trim but should be restated.
