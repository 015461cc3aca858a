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
       waveform. The sampler decides about 9 ps after its clock at tt, so
       ``strobe_release`` now leads the release by 6 ps (9 at ss, 4 at ff),
       which leaves about 3 ps against the spur budget's 1 ps. Spur deck: not
       built yet.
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
