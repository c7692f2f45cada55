Design failures
===============

Each note gives the symptom, its cause, the fix and the run that showed it. Runs named ``dco_freq``, ``tdc_window`` and ``mmd_count`` are the block decks in ``benches/decks/`` at tt unless a corner is named. Runs named ``loop`` are the loop bench.

Oscillator, bias and buffer
---------------------------

- **Ring did not oscillate.** In the first ring the cross-coupled latch of each stage was as strong as its main inverter, so every stage latched. The latch was halved. Run: first ring deck at tt.
- **Bands missed at ss -40 °C and ff 105 °C.** The first bias (a PMOS diode on an NMOS diode, VBP near 0.3 V) starved the ring hardest where it was already slowest, because VBP rose when cold. The top band reached only 5.44 GHz at ss -40 °C and the bottom band 4.50 GHz at ff 105 °C. Run: ``dco_freq`` at ss -40 °C and ff 105 °C.
- **Bands missed at ss 105 °C and ff -40 °C.** The second bias (a PMOS diode on a triode NMOS, VBP near 0.1 V) fixed the process direction, but the barely starved ring then ran about 20% faster at -40 °C than at 105 °C, and the ideal capacitors follow the 10% spread. The top band reached 5.51 GHz at ss 105 °C and the bottom band 4.98 GHz at ff -40 °C. The bias now has an NMOS diode in series with a narrow enable switch, so VBP rises when cold, and the band bank is wider. Run: ``dco_freq`` at ss and ff.
- **The frequency deck failed at ss on band 0.** The ring runs at 1.65 GHz there, and 20 cycles did not fit in a 13 ns run. The deck now stops at 16 ns by default. Run: ``dco_freq`` at ss, BAND 0, FINE 0.
- **The band step and tuning range differ from the plan.** Every design point tried spread about ±35% over the corners, so the ring covers 2.6 to 10.3 GHz at tt with a band step near 2.4% at 5.5 GHz, and the fine bank spans about 1.7 band steps with an LSB of 0.89 MHz. The plan's 1.5% band step and 3-step fine range are not met. These figures, and the corner figures above, were taken before the bias had settled (see the loop notes below). The bands bench measures them now, and its notes follow. Run: ``dco_freq`` at tt, BAND 44 to 46.
- **The converter's bursts moved the oscillator through the shared VBP.** The converter's 13 ring heads sat on VBP, and each conversion moved the ring by about 5 MHz in the loop. The bias now has a VBT branch for the converter beside the VBP branch. Each branch copies one reference stack (PMOS diode on a wide NMOS diode and a narrow enable switch), with its NMOS gate on the reference node and its own 1 pF. VBT sits within 10 µV of the old VBP at every corner and both temperature ends. In a deck with the converter on VBT converting a 480 ps window every 4 ns and the oscillator's head on VBP, VBT dipped by 0.1 mV in each burst and VBP moved by less than 0.2 µV, which is under 2 kHz at the measured 5.8 GHz/V (a tenth of a fine code is 15 µV). Run: bias isolation deck at tt, one-off, not kept.
- **The ring's start pulled VBP down by 4 mV.** When the ring starts, its 2,000-fin head's drain falls from VDD to about 0.62 V, and its gate-drain capacitance kicks VBP. VBP recovered with a 4.6 ns time constant, so ``dco_freq``, which measures from 3 ns, read BAND 45 FINE 122 at 5.6955 GHz against 5.6821 GHz settled (2 ps step). The VBP branch is now four times wider than the reference, and the same reading at 3 ns lies about 1 MHz above the settled frequency, which it reaches within 0.02 MHz by 7 ns. Callers of ``dco_freq`` that need a tenth of a fine code should measure from 7 ns. Run: ``dco_freq`` at tt with a 40 ns stop, before and after.
- **A kit buffer held the top band bit's edge for about a nanosecond.** Bit 5 switches 4,608 fins of PMOS gate over the three stages. Measured 2 ns after a change to band 32, the ring was still 0.5% slow, and the composed band ends missed the real runs by up to 2.5%. Each band bit now has its own two-inverter driver in ``spice/dco.sp``, sized with the bit, and every code settles to 0.02% within 1.4 ns. Run: ``bands`` at tt, first cut.
- **The bands bench stopped with "timestep too small".** The operating point of bias, oscillator, buffer and kit buffers failed at -40 and 105 °C, and a supply ramped from zero stopped the run at -40 °C, sometimes with no error line and exit 1 from ngspice. The smallest deck that stops is the disabled buffer alone on a ramped supply. The bench now starts from zero volts with the supply already up, sets the bias nodes from its own bias run, and fails any run whose waveform ends before its stop time. Run: ``bands`` at tt -40 °C.
- **Attempt 1 at the bands over corners: the fine range covered only one band step at ss -40 °C.** With a 9.5 fF band unit and an 8-fin fine unit, band 31 at the top fine code ended 7.3% of a fine range below band 32 at fine 0 at ss -40 °C, and band 0 at fine 0 read 4.207 GHz at ff -40 °C, 1% under the limit. The varactors lose range as the threshold rises, so the fine span was 1.02 band steps at ss -40 °C and 2.47 at ff -40 °C, while the ring's frequency spreads 2.5 times between ss 105 °C and ff -40 °C on band 0. The band unit is now 10.5 fF and the fine unit 14 fins, and the three band rows hold in all six runs, at worst 3.787 GHz for the lowest band at ff -40 °C, 7.165 GHz for the highest at ss 105 °C and an overlap of 29.9% at ss -40 °C. The fine step grew by about 1.75 times, to about 1.4 MHz at 5.5 GHz at tt. Run: ``bands`` at ss -40 °C, ss 105 °C and ff -40 °C, then at every corner.
- **Composition is period-additive and fails near the top band.** Band ends composed from single-bit runs by adding each bit's period step land within 0.6% of the real runs at the major carries, but read 2 to 4% high at band 63 at the top fine code (8 to 14 GHz), where the starved ring is no longer limited by its load. The top end figure is taken from its real run, and the composition error is printed for it separately (``bands.top_composition_error_pct``) and judged at the carries only. Run: ``bands`` at every corner.

Divider
-------

- **Operating point failed with "timestep too small".** The chain has no reset, so its dynamic nodes and flip-flops have no unique DC solution. The transient starts from 0 V with ``uic``, and the first FB period is not judged. Run: first ``mmd_count`` at tt, P = 6.
- **Every modulus came out as 31 and FBCNT never moved.** The first P register and counter used ratioed latches with always-on keepers of 40 nm length, which still carry 68 to 81% of the current of a 20 nm device, so the keeper beat the clocked stack and the latch never wrote. Static master-slave flip-flops with clocked feedback replaced them. Run: second ``mmd_count`` at tt, P = 6.
- **The deck stopped at 7.7 ns at 10 GHz and ngspice exited 0.** The time step collided with the corners of the CLKIN pulse. ``minbreak`` is set, and the deck exits 1 when the run stops short. Run: ``mmd_count`` at 10 GHz.
- **The divider took 341 devices.** The P register (64) and the Gray counter (128) were static master-slave stages, which was 43% of the 800 devices planned for the whole loop. The P register is now four static latches that are open while FB is high (32 devices), since P is held for 2 ns either side of that pulse and no cell reads PQ during it. The divider has 309 devices. With a sequence that visits every P from 0 to 15 after a large jump, ``mmd_count`` at 7 GHz, ss and -40 °C counted 20 FB periods with all 16 moduli seen, no count error and no Gray error. Runs: device count of ``spice/mmd.sp``, ``mmd_count`` at ss -40 °C and 7 GHz before and after the change.
- **The Gray counter took 128 of the divider's 309 devices.** Its eight stages were static master-slave toggles, because the upper stages hold their state for up to 512 ns and a dynamic stage would leak, and they toggled in every transistor run for a count that only the cold start and the wake read. The count is now in the logic (``rtl/fb_counter.sv``), clocked by FB, and the divider has 181 devices. Run: device count of ``spice/mmd.sp``.

Converter
---------

- **Ring nodes swung only 0.22 to 0.7 V.** The hold node ``H`` and the head node ``h`` were one net, because SPICE ignores case. Renamed. Run: first ring deck.
- **Operating point failed at VBP with "timestep too small".** The latches and the ring have no unique DC state. The deck starts with ``uic`` and holds EN low for 0.2 ns. Run: ``tdc_window``.
- **Held node drifted from 0.13 to 0.34 V after the window closed.** A 0.5 fF hold capacitor shared charge with a selector bus of about 1.7 fF. Hold is now 4 fF with a stronger ring, and the bus is parked at the digitizer threshold while tracking. Run: ``tdc_window``, 300 ps.
- **A 550 ps window read 290 ps.** A keeper on the digitizer of node 12 added enough hysteresis that the counter missed a period. The keeper was removed, and the counter and PH12 share one digitizer. Run: ``tdc_window``, 400 and 550 ps.
- **FB-first windows showed node 0 flipped while node 12 had not risen.** The NAND stage reacts before node 12's digitizer switches. The decode reads this state as position 25 with fine 3. Run: ``tdc_window``, -300 ps.
- **Outputs came 1.45 ns after the window closed.** The readout timer capacitor was 25 fF. At 12 fF the outputs are latched 0.70 ns after the close. Run: ``tdc_window``, 300 ps.
- **The fine bits read FL = 001 in every conversion.** The samplers shared the 1/2 threshold with the middle comparator, so at most one comparator level could change within a stage, and charge sharing with the parked bus held a rising node above 1/4 for most of the stage. Each held node now drives the input of one of two unity buffers, a PMOS-input one for rising nodes and an NMOS-input one for falling nodes, so the comparators read a copy that neither shares charge nor moves. Three comparators on each buffer compare with taps 1 to 3 and 5 to 7 of an eight-diode ladder, which lie at the quarter points of a rising and a falling node's last stage before its threshold. FL stays the number of levels the selected node is above, so the decode is unchanged. Run: ``tdc_window`` at tt, 300 to 320 ps in 1.5 ps steps (fine values 0 to 3 appear across the counter's increment).
- **FB-first windows read about 30 ps short.** FB passed the MODE multiplexer and REF did not. REF now passes a multiplexer of its own with the same gates and loads, and the window is built from a NOR that opens it and a NAND with both stack orders that closes it, so QR and QF see the same paths. Run: ``tdc_gain`` at tt, -40 and 105 C (FB-first 300 ps within 1 fine LSB of REF-first).
- **About one reading in seven jumped by half a ring period in the loop.** A held node 12 near its threshold gave a level between the rails, which the counter's clock and the PH12 latch could read differently. Node 12 now passes a latch that regenerates once the samplers hold and the ring gate has shut, and both the counter and PH12 take that one level. Run: ``tdc_window`` at tt, 300 to 320 ps (monotonic across the increment).
- **The regenerating latch first read node 12 before it had settled.** Its feedback closed when the samplers opened, while the held node was still moving, and it then held the wrong level against its input. The feedback now waits four more gate delays after the ring gate. Run: ``tdc_window`` at tt, 304.5 and 312 ps.
- **MODE high set OVF wrongly.** A dynamic node in the sixth counter stage leaked over the 6 ns since its reset. The counter stages are static master-slave toggles, held at zero until the window opens. Run: ``tdc_gain`` at tt, -40 and 105 C (14 and 15 periods, OVF low).
- **MODE-high windows closed on their opening edge at 105 C.** The closing flop's precharge node leaked high before the flop was qualified, so the same REF edge set both flops. An NMOS now holds that node low while the flop is not qualified. Run: ``tdc_gain`` at tt, 105 C (a reading of 35 fine LSB before, 1489 after).
- **With the ring nodes' edges spanning about three stages, a rising node and the falling node after it both sat near threshold when held.** The selection switches, gated by the digitizers' own outputs, then barely conducted and the buffers lost the selected node. The switches now sit on the buffers' tail side with full gate drive, and each sampler adds a second inverter (DBB) that drives them. Run: ``tdc_window`` at tt, 304.5 ps.
- **Rising stages took 13 ps and falling ones 8 ps.** The ring's pull-up is starved by its head and its pull-down was not. The NMOS is now 5 fins against the head's 16, and each node carries 0.4 fF, which gives 9.5 to 12 ps a stage and 10.6 ps on average at tt. Run: ``tdc_window`` at tt, 600 ps, node crossings.
- **Trains of conversions stopped with "timestep too small".** With an 8 ps largest step the bias block's VREF failed to converge as a window opened. With the 2 ps step the 52-window train stopped at a REF falling edge after 13 to 18 conversions, at QUALF or VREF, nodes that do not move there, while single conversions never stopped. Gear integration stopped sooner. The bench now runs at most ten conversions a transient, each from its own start, with trapezoidal integration, but ten-conversion transients also stopped at 4 to 13 ns at tt, -40 and 105 C, so the converter bench does not complete yet. Runs: ``tdc_window`` variants at tt, ``tdc`` at tt, -40 and 105 C, and the sweep below.
- **The trains' stop was a breakpoint collision, not the circuit.** A copy of the stopped 52-window train at tt, -40 C stopped at exactly 23.1 ns, on a REF edge, with the trouble reported at a different node each time (QUALF, VREF, VFBI's branch). It stopped at the same instant with 0.15 fF added on each of the converter's 120 internal nets, with ``rshunt=1e12``, and without KLU. With ``minbreak=10f`` the whole 84.7 ns train ran through in 1,176 CPU-seconds, so ``tdc_train.sp`` merges breakpoints within 10 fs. Note that the converter's hand-written level carries no wire load on its internal nets, which the specification asks for on every local net, and that must be added before its figures are final. Runs: scratch copies of the ``tdc`` bench's sweep deck at tt, -40 C.
- **The rising half of the flash read 0 in real conversions.** A rising stage read fine 0 throughout and the falling stage after it had no fine 0 (readings 76, 81, 82, 82, 82, 83, 83, 83, 84, 89 fine LSB at -40 C in quarter-stage steps). The rising buffer's output was pulled to ground whenever its selection flag was low, but that pull-down starved the selected input, so the flag never rose. The flag now gates the rising comparators' outputs in an AND-OR-invert instead, and a 300 ps window at tt reads fine 2 and 3 in the rising stage where it read 0. Runs: scratch runs of the bench's sweep at tt, -40 and 105 C, ``tdc_window`` at tt, 299 and 302 ps.
- **The converter bench took about two hours of CPU a run and never printed its figures.** A 20-window seed train at tt, -40 °C took 751 CPU-seconds with a 2 ps largest step, and every one of its 39,955 time points sat at that limit, inside the windows and between them alike, so the CPU follows the simulated time. The bench ran its trains in ten-conversion transients, one after another. Larger steps do not serve. At 4 ps the same train took 408 CPU-seconds but read 5 of its 20 windows one fine LSB short. At 5 ps it also read one LSB short and stopped at 70 ns, and at 10 ps it stopped at 1.9 ns, both with "timestep too small" at the bias block's VREF just after a window closed. The step stays at 2 ps. Each train is now one transient that ends 1.2 ns after its last window, and the sweep and the five seeds run as three parallel ngspice processes. At tt, -40 °C the bench then took 4,701 CPU-seconds and 28.7 minutes. Runs: scratch trains of seed 1 at tt, -40 °C at 2, 4, 5 and 10 ps, ``signoff sim signoff/adpll.toml tdc --corner tt`` at commit a0fffb3 (its 105 °C run was stopped when the repair below landed).
- **Readings fell back just below the counter's increment.** In the bench at tt, -40 °C (commit a0fffb3) seeds 2, 4 and 5 and the nominal sweep each read one window lower than a shorter one, always in position 25 (103 followed by 101 or 102), so ``tdc.order_errors`` read 0, 1, 0, 1 and 1. A single 300 ps window on seed 2's devices held node 12 at 0.339 V, at its threshold, and DB12 drifted from 0.70 to 0.41 V over the 0.7 ns readout, long after the regenerating latch had settled PH12 and the count. The selection switches of node 12 and node 0 read DB12 through its inverter, so the flash could move to node 0 after the position was fixed. Node 12's selection and node 0's predecessor now take CK12, and the RSEL decode takes CK12B in place of DB12. Attempt 1 of 3. At commit c1db2d9 every seed and the sweep read in order at both temperatures (``tdc.order_errors`` 0 on all five seeds at -40 and 105 °C). Runs: the bench at commits a0fffb3 and c1db2d9, ``tdc_window`` on seed 2's devices at tt, -40 °C, 300 and 302.5 ps with probes (the single windows did not fall back, so the train's history takes part).
- **A rising stage read for about a quarter of the time of a falling one.** The nominal sweep at tt, -40 °C read each falling stage for about seven quarter-stage steps and the rising stage after it for about one (81, 82, 82, 82, 82, 83, 83, then 87, then 89, 90, 90, 90, 90, 91, 91), so fine 0 never occurs in a falling stage and fine 0 to 2 hardly ever in a rising one. ``tdc.fl_missing`` was 12, every stage inside the sweep, and the seeds show the same pattern. The two kinds of stage should each take four steps. The likely cause is the samplers' clock. S falls one driver ahead of SB, so the PMOS half of each switch keeps a rising node tracking after the falling ones have stopped, and the held pattern shows the rising node further on than the window. That skew is worth about three quarters of a stage here. The flash levels were also placed from the tracked waveform, not from held values. The switch halves must close within a few ps of each other, and the levels must then be placed from held values. At commit c1db2d9 ``tdc.fl_missing`` read 12 at -40 °C and 11 at 105 °C. Attempt 1 of 3. Runs: the bench at commits a0fffb3 and c1db2d9.
- **The samplers' switch halves closed 12.6 ps apart, and the flash taps did not sit on the held values.** Probes of single windows at tt, -40 °C showed S crossing mid-supply 22.1 ps after W fell and SB 34.7 ps after it. A rising node was held at the level the ring reached about 25 ps after W, a falling node at its level about 16 ps after W, so the held pattern put rising nodes about 9 ps further on than falling ones. Part of the skew was a slow clock. ngspice does not pass an instance's ``m`` on to the kit's FinFETs, so the two ``tdc_drv m=4`` drivers had 3 fins each, not 12, and only their wire load was multiplied by four. The mismatch seeds, which the bench flattens with the multiplier on every device, did have 12-fin drivers. The new cell ``tdc_sclk`` takes W and CLOSEDB and drives S through a pass gate and SB through an inverter, one stage each from one node, each into a 12-fin driver. S and SB now cross within 0.2 ps in the converter, and within 0.7 ps at tt, ss and ff at both temperature ends in a deck of the clock and its load, with edges of about 5 ps. In a nominal train at tt, -40 °C a rising stage then read for 10.6 ps and a falling one for 9.5 ps, where they had read for about 2.5 and 17.7 ps. The eight-diode ladder was the second fault. Its series capacitors set the taps as the supply ramps, and the diodes take microseconds to pull them to their DC values, so in every bench the taps sat 10 to 20 mV below the DC division (0.078 to 0.592 V against 0.0875 to 0.6125 V), and a part in the field would have seen other levels than the benches. The ladder is now a string of 28 equal pass-gate resistors (NMOS gate at VDD, PMOS gate at VSS, 2.8 µA), which settles within 2 ns. Its taps 6, 9, 12, 19, 21 and 23 were chosen from the buffered held values at a quarter, a half and three quarters of a stage in trains at -40 and 105 °C, and lie within 16 mV of them at -40 °C and 21 mV at 105 °C, because the string's taps move with temperature more than the held values do. The converter has 758 FinFETs, 52 more than before. A scratch copy of the nominal train at tt, -40 °C (52 windows from 229 ps in quarter stages, three parallel transients) read ``fl_missing`` 6 with the old ladder and 4 with the new one, with no order error. The bench at commit 22b18a8 read ``tdc.fl_missing`` 4 at -40 °C, in stages 20, 22, 24 and 0 before the counter's increment, where it read 12, and 8 at 105 °C, where it read 11. Every stage lost a value for the same reason. A falling stage now reads for 9.5 ps and a rising one for 10.6 ps at -40 °C (10.8 and 10.5 ps at 105 °C), and node 0's falling stage, the NAND's, for 8.7 ps (9.8 ps), while the sweep steps a quarter of the mean stage, so a short stage catches only three steps at some phases of the sweep. The difference is most likely the ring's own. In a 380 ps window its rising crossings came 4.6% later after their predecessor's than its falling ones at -40 °C and 2.4% sooner at 105 °C, the same signs as the held stages, and only the ring's pull-up is starved by VBT while its pull-down moves with temperature on its own. No fixed trim of the clock or the taps can even that out at both temperature ends. The ring's pull-down needs a starved foot of its own, mirrored from VBT, and the NAND's pull-down must then match the inverters'. Attempt 2 of 3. Runs: ``tdc_window`` at tt, -40 °C, 300, 302.5 and 305 ps with probes before and after, clock decks at every corner, scratch trains at tt, -40 and 105 °C, ``signoff sim signoff/adpll.toml tdc --corner tt`` at commit 22b18a8.
- **Open: with the matched clock two seeds read backwards in node 0's stage.** In the bench at commit 22b18a8, at tt, -40 °C, seed 2 read 107 at 315.2 ps and 104 at 317.7 ps, and seed 5 read 107 at 312.7 ps and 106 at 315.2 ps, so ``tdc.order_errors`` was 0, 1, 0, 0 and 1 where it had been 0 on every seed at commit c1db2d9. Both steps back lie in node 0's falling stage just after the counter's increment, which is also the shortest stage. In seed 2's 317.7 ps window PH0 latched at 0.66 V, so node 0 was held within a few mV of its digitizer's threshold, and FL = 111 came from the rising comparators, which read the parked rising buffer while DB0 sat between the rails and RSEL was partly on. Node 12 has a regenerating latch for exactly this, and node 0 needs one too (its selection also takes CK12). The seed windows moved with the converter's new increment, so the single windows must be repeated on seeds 2 and 5 with probes before the cause is certain. Run: ``signoff sim signoff/adpll.toml tdc --corner tt`` at commit 22b18a8.
- **Falling stages read fine 0 in every real conversion.** Seed 1 at tt, -40 °C read 96 for four quarter-stage steps in a row and 104 for five, so codes 97 to 99 and 105 to 108 never occurred, while the rising stage between them read 100 to 103. A 303 ps window held the falling node 11 at 0.407 V, above tap 5 only, and still latched FL = 111. Two faults kept the rising comparators in the FL gates while a falling node was selected. In ``tdc_aoi21`` the series node ``y`` was the output ``Y`` to SPICE, which ignores case, so R pulled the gate's output to 0.31 V with RSEL at 0. And the rising buffer's flag read its drain node ``DR``, which kept the charge of the last rising selection at 0.21 to 0.29 V after the hold, so RSEL sat at 0.45 to 0.7 V with no rising node selected. The AOI21's node is now ``y1``, and RSEL is decoded from the held digitizers. It is high while some adjacent pair DBk-1, DBk is high-high, which is the rising selection itself. The buffer lost its flag (5 devices) and the decode added 80. The 303 ps window now reads 98 (fine 2) and 310 ps reads 102. Runs: scratch train of seed 1 at tt, -40 °C, ``tdc_window`` at tt, -40 °C, 303 and 310 ps with probes, commit 1b0d6bb.
- **The wire load slowed the converter's ring by about 6%.** With 0.15 fF on each internal net of ``spice/tdc.sp`` the stage went from 10.12 to 10.68 ps at tt, -40 °C and from 14.59 to 15.48 ps at ss, -40 °C, where the MODE-high count of one reference period fell to 1022 fine LSB, under the 1024 that the sequencer accepts. Each ring node's trim capacitor is now 0.25 fF in place of 0.4 fF, which gives back 10.11 ps at tt, -40 °C and 14.58 ps with a count of 1089 at ss, -40 °C. Runs: ``tdc_gain`` at every corner and both temperature ends at commits 1b0d6bb and 2a65cb3.
- **FB-first windows read long at ss and ff 105 °C.** In the CI run of commit b6bce52 a 300 ps FB-first window read 6 fine LSB long at ss 105 °C and 7 at ff 105 °C. Most of that was the falling flash above. The REF-first reading fell in a falling stage and read fine 0 (64 and 128), while the FB-first one crossed into the next, rising stage (70 and 135). With the flash repaired and the wire load added, 3 and 4 LSB remained (62 against -65 and 123 against -127). Probes showed W 4.3 ps shorter REF-first than FB-first at ss 105 °C and 3.2 ps at ff 105 °C. W opened 45.8 ps after QR but 42.5 ps after QF at ss, because QR drove the top device of the opening NOR's PMOS stack and also discharged the stack's inner node, while the closing NAND already had both stack orders. A second NOR with its inputs swapped now drives OPENB beside the first. The W widths then differ by 0.75 ps (ss) and 0.34 ps (ff), and FB-first windows read within 1 fine LSB at every corner and both temperature ends. Note that a small timing difference costs several LSB here, because the zones of a stage are not equal and a reading that crosses into the next stage can move by most of a stage. Attempt 1 of 3, met. Runs: ``tdc_gain`` at every corner at commits 1b0d6bb and 2a65cb3, ``tdc_window`` at ss and ff 105 °C, 300 and -300 ps with probes.
- **In lock the loop settled about 6 fine codes (5.5 MHz) below the fine preset that its probe measured open-loop, and held about -15 to -22 fine LSB of phase error.** Closed by the loop notes below. The probe and the loop both started from ``uic``, whose first step kicks the bias filters for about 30 ns, and the probe read the frequency while VBP was still recovering. Run: ``loop`` at tt in CI.
- **Open: the composed INL after the logic's table refresh is 1.47 coarse steps at 105 °C, and the composition misses real readings by up to a stage.** The bench composes each seed's transfer over 120 to 480 ps from one ring transient from the gated start, the flash levels and digitizer thresholds of every node in both directions from slow ramps on a cut of the seed's flash path, and each sampler's offset from ramps held by a real closing edge. It then runs the logic's cold start, fill and background refresh on N = 22.2 against the plant with the composed zones. At 105 °C the transfer before the table reads 0.29 to 0.42 coarse steps, and after 60,000 cycles 0.28, 0.43, 0.46, 0.57 and 1.47 (seeds 5, 1, 2, 3 and 4). The composed transfer never reads fine 0 (``tdc.zone_min_share`` 0 on every seed), so some zones are empty, the fill leaves most entries at zero, and the sign-sign refresh wanders (up to 2.5 fine LSB between 40,000 and 60,000 cycles on seed 4) where it should settle. The composition predicted 9, 9, 8, 10 and 5 of the 20 real readings of each seed exactly and missed the rest by up to 4 fine LSB, mostly near a stage boundary, where the real converter stays in a falling stage one or two quarter-stage steps longer than the composition. No single time shift of the composition fits the readings. The samplers' offsets are -4.9 to -6.3 ps for every node and both directions, so they do not explain it. Closing the samplers with the ring deck's own S and SB edge in place of a driver copy gave 4, 12, 5, 9 and 4 exact and at most 4 LSB off, no better. The composition is blind to what happens after the close (the ring runs on for four gate delays, node 12 regenerates and the flash settles for 0.7 ns) and to each train's history, and one of these is the likely cause. Note also that the 52-window sweep at 1.6 ns spacing reads 97 at 292.0 ps where every seed's train at 4 ns spacing reads 93, so the sweep's seven-step falling stages may come in part from its shorter recovery. At -40 °C the composition alone (no trains) reads 0.29 to 0.73 coarse steps before the table and no fine 0 either, and the logic did not lock within 40,000 cycles on any seed's zones, while it locked after 16,434 cycles on equal zones at the same temperature. With the flash decks of commit daf0a5b seed 2 did not lock at 105 °C either. So the logic's cold start itself fails on a converter with empty zones. The flash repair of ``tdc_fl_missing`` comes first, and the composition must then be checked against real readings again. Attempt 1 of 3. Runs: ``signoff sim signoff/adpll.toml tdc --corner tt --at temp=105`` at commit 0819b40 (6,551 CPU-seconds on two processes, against 5,327 for the trains alone at commit c1db2d9), the same ring decks with the flash decks of commit daf0a5b, and a scratch run of the bench's composition and refresh at tt, -40 °C with the code of commit daf0a5b (693 CPU-seconds).
- **Rising and falling stages took different times that moved apart with temperature (M3, attempt 3 on ``tdc_fl_missing``).** Before this change a rising stage took 11.17 ps and a falling one 9.03 ps at tt, -40 °C (11.41 and 9.95 ps at 105 °C), and node 0's NAND 12.13 and 8.13 ps by direction, in the ring deck's node crossings at half supply. Only the pull-up was starved. Every stage now has an NMOS foot on VFOOT beside its PMOS head, node 0's NAND is sized like the inverters, and the rise and fall stages read 9.46 and 9.41 ps at -40 °C and 10.06 and 10.04 ps at 105 °C (node 0 9.41 and 10.20 ps). The drift of the rise-to-fall difference over temperature follows the ratio of foot to switch: a foot three times the switch drifted by -3.2%, and about 1.45 times by about 0%. Runs: scratch ring decks at tt, -40 and 105 °C, commits 6bb394b and 3745d55.
- **The starved ring was slowest at ss -40 °C, not at ss 105 °C.** With feet and 20 nm switches the stage at ss -40 °C with the wire load doubled was 2.0 to 2.3 times the stage at ff -40 °C, so the gain window could not read at least 1,126 at the one end and at most 2,560 at the other. VBT's current at ss -40 °C is 0.58 of its value at tt -40 °C. The switches are now 40 nm with wide heads and feet, which brings that ratio to 1.76. The stage at tt is then 9.44 ps at -40 °C and 9.99 ps at 105 °C, under the plan's 10 to 12 ps, because a count of at least 1,126 at ss -40 °C with wire 2 needs a stage of at most 14.2 ps there. Runs: scratch ring decks at tt, ss and ff at both temperatures, ``signoff sim signoff/adpll.toml tdc_gain --corner ss --at wire=2`` at commit 3745d55 (1,147 at -40 °C and 1,171 at 105 °C).
- **The ring's heads kicked VBT.** With 96-fin heads on VBT the ring's start from ``uic`` lifted VBT from 0.2571 to 0.2716 V, which recovered over about 3.8 ns, so in a 1.6 ns train a 460 ps window read 177 where it read 171 alone. The heads and feet now take VHEAD and VFOOT from a branch of their own (``tdc_ring_bias``), and VBT only drives that branch's gates. Runs: probes of scratch trains at tt, -40 °C, commit 3745d55.
- **Node 0 regenerates (M5).** Node 0 now passes a latch of its own like node 12's, and its selection, its successor's selection, the RSEL decode and PH0 take the regenerated level. On the converter of commit 3745d55 all five seeds read their twenty windows across the counter's increment in order at tt, -40 °C, and seed 2 at 105 °C, in scratch trains (the others were not run there). Runs: scratch seed trains, commit 07c0a00 and 3745d55.
- **Open: trains still read one LSB away from single windows (M4, attempt 1 of 3 on ``tdc_history``).** In scratch trains at tt, -40 °C on the converter of commit 3745d55, 7 of 12 windows read one LSB lower in a 1.6 ns train than alone. Clamps on DR, HR, DF and HF, driven from CLOSEDB and CLOSED and held until the window closed, moved every code up by 1 to 2 LSB and left the trains 2 LSB from single windows, so they were not kept. Long windows differ too, so part of the history is likely in the ring or its bias. A train of one 300 ps window repeated every 1.6 ns on the nominal devices read 98, 98, 98 and then 97 five times, while VBT rose from 0.2542 V at the first window to 0.2569 V at the last, against the 0.2571 V at which the deck starts it. The same train with VHEAD and VFOOT started at their operating points, and again with the supply stepped instead of ramped, read the same codes, and VBT still fell to 0.2537 V within the first 50 ps. So most of the difference between single windows (at 1.5 ns) and trains is the bias block settling from the deck's start, not the converter's memory. A likely cause is that the bias's tail nodes start at 0 V and the wide NMOS over them takes about 3 fC from VBT's 1 pF. Starting those nodes at their operating points, or starting every compared window after VBT has settled, is the next attempt. Runs: scratch trains and single windows at tt, -40 °C, and scratch trains of the repeated 300 ps window at commit 2a1377c.
- **The composition read flash levels that the real readout does not have (M6).** Probes of 20 windows in a 1.6 ns train and three single windows on seed 1 at tt, -40 °C showed the close and the ring right (S fell 118.5 to 118.65 ps after FB, against 118.69 ps in the ring deck, and the nodes matched within 6 mV), and the held values still within 4 mV from 5 ps after the close to the capture, so neither the ring running on, nor the regeneration, nor the readout moved them. The flash deck's levels were wrong. Its rising levels came out at 0.019, 0.327 and 0.047 V, out of order, and in its node 12 sweep it read FL = 000 for held values of 0.07 to 0.29 V where real conversions read 011 and 111. A fixed sampler offset of -6 ps also put held values 30 to 70 mV off, because the real sampling instant moves with the held value (113.7 ps after FB at 0.11 V, 110.6 ps at 0.5 V). The composition is now built from a train of real conversions. The ring's waveform comes from the train's own 500 ps window, the sampling delay is a quadratic in the held value fitted to every node held in transition, each digitizer threshold is the DC threshold of its own devices moved into the gap that real readings leave, and the flash levels are fitted to the real FL of the selected node. Fitted on 10 windows of the probe run, it read 9 of the other 10 exactly and the tenth one LSB off with its edge 0.85 ps away. Runs: scratch probe trains, seed 1, tt, -40 °C, main's converter.
- **Two flash levels between the same pair of readings left a zone empty.** Seed 1 read 101 at 294.02 ps, which the composition never gave. Such levels are now spread across the gap, and a bit never seen to change sits between the outermost reading and the end of the node's swing. On main's converter this moved seed 2's INL from 0.32 to 0.21 coarse steps, so the INL still depends on where these levels are placed. Run: the bench at tt, -40 °C on main's converter (``signoff sim ... tdc --at temp=-40``).
- **A train that ended on the 2 ps grid stopped at its last point.** "Timestep too small" at 19.2 ns at ``x1.ckr`` after a 500 ps window, while the same window alone and the same deck ending at 19.2007 ns ran through. Every train now ends 0.7 ps off the grid. Run: the bench's seed trains at tt, -40 °C.
- **With the wire load doubled a seed's worst-INL train stopped at its stop time.** At tt, -40 °C the 2 ps steps
  after the last FB edge of ``tdc_seed1_worst`` landed 6.2e-22 s short of the stop time, which ngspice did not take as
  the end, and Newton failed on every step down to 2e-23 s ("timestep too small" at ``x1.enb``). Every train now has
  a flat REFI corner 1 ps before its stop and ends on a whole picosecond, and the bench runs through at both wire loads
  with the wire-1 rows unchanged. Runs: ``tdc`` at tt, -40 °C at commits 751c1b9 and e0bb4fb, and scratch decks.
- **Open: with the wire load doubled, 1.6 ns trains read no code above 104.** At tt, -40 °C the reset ends 1.28 ns
  after FB (1.10 ns at wire 1), so after a window over about 320 ps the next window opens late. Ending the reset on
  the timer's discharge with a 9 fF timer ended it at 1.05 ns and met ``tdc_order`` and ``tdc_inl`` at wire 2, but the
  earlier capture caught seed 3's flash unsettled at wire 1 (``tdc_order`` 1, ``tdc_inl`` 0.2573), so it was reverted.
  The flash must settle sooner first. Runs: ``tdc`` at tt at commits e0bb4fb and 09018a8, and scratch trains.
- **The bench's replay read the worst-INL trains against windows they did not hold.** A replay of a stopped run recomputed each seed's worst-INL windows from its own table refresh and read the saved waveforms against them, so seeds 4 and 5 seemed to read 14 to 16 codes above their compositions and out of order. The saved stimuli held other windows (291 to 312 ps, not 254 to 275 ps), and the samplers closed 114 to 118 ps after FB on every seed in both trains. Those figures are not used. Runs: replay of the bench at tt, -40 °C, and a rerun of seed 5's trains with probes.
- **Open: on the repaired converter one seed still reads one step back, and the composition places every second stage's first code late (attempt 2 of 3 on ``tdc_order`` and ``tdc_inl``, attempt 1 on ``tdc_composition`` and ``tdc_zone_share``).** In the clean-clone CI run of commit 6ea5035 every fine value occurred in every stage at both ends (``tdc.fl_missing`` 0 and 0), and no seed read back in node 0's stage. Seed 2 at -40 °C read 80 at 272.13 ps after 83 at 269.75 ps, with node 7 held at 0.299 V and FL = 111 latched for it, as node 0 did before it had a regenerating latch. A rerun of that conversion with probes showed node 7 held at 0.300 V, DB7 drifting from 0.06 to 0.35 V and DBB7 from 0.70 to 0.31 V during the readout, and RSEL rising to 0.70 V before the capture, so the rising comparators set FL = 111 for a falling node. It is node 0's fault at node 7. Every digitizer must regenerate once the samplers hold, for example by closing each DB and DBB pair into a latch after the hold as node 0's and node 12's are, and the devices that costs must come out of the loop's budget. The nominal sweep read 7 of its 104 windows one LSB above the composition at each temperature, always the first code of every second stage (81, 89, 97 and so on), and seeds 1 and 2 one reading each at -40 °C, with edges up to 2.2 ps (-40 °C) and 2.3 ps (105 °C) off. The INL after the table was 0.16 to 0.32 coarse steps at -40 °C and 0.14 to 0.32 at 105 °C (seed 4 the worst at both), and before it 0.16 to 0.28 and 0.18 to 0.29, so the fill's table barely moves it. The narrowest codes were 0.036 of a stage at -40 °C and 0 at 105 °C, where the fitted flash levels of some nodes bunch inside a stage. Runs: the clean-clone CI run of commit 6ea5035 (4,149 and 4,185 CPU-seconds), and seed 2's worst-INL train from that run rerun to its fifth window with probes.
- **Every digitizer regenerates (M5, attempt 3 of 3 on ``tdc_order``).** Nodes 1 to 11 now close their digitizer into a latch once the samplers hold and the ring gate has shut, as nodes 0 and 12 do. Each has a clocked inverter from DBB back to DB (``tdc_keep``, two-device stacks of 2 fins), and one NOR of S and G8 with its inverter enables all eleven. The latch is open while the samplers track, so it adds no hysteresis, unlike the keeper on node 12 that an early converter lost. Seed 2's worst-INL train at tt, -40 °C, rerun on the windows of the CI run of commit 6ea5035, read 81, 81, 82, 83, 83, 85, 86, 88, 88 and 89, in order, and 272.13 ps read 83 with node 7 held at 0.293 V and FL = 000 where it had read 80. The converter has 838 FinFETs, 53 more than before (44 in the latches, 6 in their enable and 3 in the buffers' clearing below). Run: scratch train of seed 2 at tt, -40 °C.
- **The bench's trains started before the bias had settled (M4, attempt 2 of 3 on ``tdc_history``).** Trains started from the supply's ramp, and VBT recovered from the ramp's kick with a time constant of about 4 ns. VHEAD was 234.95 mV at the first REF edge (1.5 ns), 236.62 mV at the fourth of a 1.6 ns train, 237.15 mV at the fourth of a 4 ns train and 237.22 mV settled. With the first REF edge at 8 ns a single 314.23 ps window read 103, where it read 104 at 1.5 ns. ngspice finds no DC operating point for the whole converter (singular matrices at internal device nodes, and NaN from the supply's zero start with ``gminsteps`` and ``srcsteps``), so the bench runs the train deck with no window, the converter enabled and idle, for 20 ns at a 5 ps largest step (about 35 CPU-seconds, and 10 or 20 ps steps stopped at VREF during the ramp), and every train starts from its last point with ``.ic`` on every node and its first REF edge at 0.8 ns. The mismatch seeds start from the nominal idle state, because the slow nodes are the bias block's. Runs: scratch trains of four windows at tt, -40 °C with probes, first REF at 1.5 and 8 ns, and the idle run at 5, 10 and 20 ps.
- **The rising buffer carried the conversion before (M4, attempt 2 of 3 on ``tdc_history``).** With the bias settled, the 1.6 ns train still read 87, 96, 104 and 112 at 276.29, 295.26, 314.23 and 333.20 ps where the 4 ns train read 87, 95, 103 and 111 at tt, -40 °C. At each REF edge of the 1.6 ns train HR sat at 0.41 to 0.46 V against 0.49 V in the 4 ns train. After a rising selection the load's diode DR decays for nanoseconds with no current in it, and the mirror NM pulls HR down until it does. While RST is high, NCD now empties DR and NCL parks HR at VDD, and a third device empties the falling buffer's DF. The 1.6 ns train and single windows then read alike on all four windows at both temperatures, and the 4 ns train read one LSB lower at 314.23 and 333.20 ps at -40 °C (103 and 111) and alike at 105 °C. At the third REF edge VBT was 0.33 mV below its idle value in the 4 ns train and 1.30 mV in the 1.6 ns train, because every conversion draws charge from VBT, which recovers with about 4 ns. Inner stack nodes in the timing path also sat at levels that leakage sets, with no device that defines them between windows. They are the ring NAND's node between NNA and NNE (609 mV idle, 577 mV in the 4 ns train, 552 mV in the 1.6 ns train), the window NOR's (91, 131 and 175 mV) and the REF and FB multiplexers' (619 mV idle, 579 to 581 mV and 544 to 554 mV). Three changes were tried and not kept. A VBT branch four times wider made single windows read 2 LSB above both trains on three windows. A PMOS that holds the NAND's inner node at VDD between windows, with the window NOR's PMOS stack swapped so that CLOSED sits at the supply, made both trains read one LSB below single windows on three windows. Swapping the multiplexers' NMOS stacks as well gave the readings of the unchanged converter. The history windows are the first window of each new code on the sweep's eighth-stage grid, so a shift of 1.2 ps or less flips them. The next attempt must hold VBT against the conversions' charge, for example from a buffered copy, before the stack nodes can be judged. Runs: scratch trains of four windows at tt, -40 and 105 °C in a 1.6 ns train, a 4 ns train and alone, with the end state of each written before its third REF edge.
- **Holding VBT left ``tdc_history`` at one LSB (M4, attempt 3 of 3).** At tt, -40 °C the 4 ns train read 88, 95, 103
  and 111 with VBT held, where the 1.6 ns train and single windows read 88, 96, 104 and 112. A conversion moves under
  0.01 fC through VBT's gates, and its 3.2 mV dip at the first REF edge comes from the restart from the idle state. A
  7 pF capacitor and an ideal source on VBT were not kept. The difference lies in the stack nodes and the restart.
  Run: scratch trains at -40 and 105 °C, commit 74b9995.
- **The composition's held value swung between two values near the top of a falling edge (M6, attempt 2 of 3 on ``tdc_composition``).** ``HeldComposition.held`` iterated v = V(window + delay(v)) four times. Near the top of a falling edge the falling delay fit grows by about 17 to 23 ps/V while the node falls by about 46 to 55 mV/ps, so the product is about -1 and the iteration never settles. At 260.87 ps (-40 °C) it went 0.549, 0.619, 0.549, 0.619 V against a real held 0.580 V, and 0.619 V lies above the falling FL2 level (0.596 V), so the composition read FL = 111 (code 80) where the converter read 011 (code 81). The same happened at every falling node's FL2 step (81, 89, and so on to 129), and at 105 °C. The held value is now found by bisection over the values that the node passes within the delay fit's range. Replayed on the saved waveforms of the CI run of commit 6ea5035, the nominal sweep misses none of its 104 readings at either temperature where it missed 7, the seeds miss one reading at -40 °C (seed 2's step back) and none at 105 °C, and the largest edge offset falls from 2.21 to 1.29 ps (-40 °C) and from 2.28 to 1.92 ps (105 °C). Runs: replay of the saved conversions of that run, and the tests in ``tests/test_tdc_held.py``.
- **Seeds read codes that never occur (attempt 2 of 3 on ``tdc_zone_share``).** With the held value solved by bisection, each seed's composition reads its own 104-window sweep with 0 to 7 misses, and the sweeps themselves never read some fine value in 1 to 12 stages (seed 3 in 12 stages at both ends, seeds 1 and 5 in four to six). The narrowest composed code is then 0 of a stage at both ends. The empty codes are the converter's under mismatch, where the flash levels of some nodes bunch inside a stage, not the composition's. Run: ``make tdc-sweep`` at commit b022fc7 (``doc/tdc_sweep.rst``), and the clean-clone CI run of commit 8317058.
- **Open: the model's check reads two windows at ss one LSB under the composition (attempt 1 of 3 on ``model_composition_misses``).** On the converter with every digitizer regenerating and the buffers cleared, the model bench's checking train at ss read 140.00 and 154.17 ps as 7 and 11 where the composition reads 8 and 12, and at ff 172.90 ps one LSB under it, just over an eighth of a stage from the composed edge. Both ss misses are the first two windows of their train, which start from the idle converter. Rebuilt from the saved waveforms, the composition code before the bisection gives the same two misses, so they come from the converter's readings. The first conversions after the idle run had not had their rising buffer's diode emptied by a reset, but clearing the buffers whenever the samplers track, so that every readout starts from the same state, still read those two windows under the composition at ss (7 against 8 and 11 against 13) and left none at ff. The run of commit 6ea5035 missed none. Runs: the clean-clone CI run of commit 8317058 and its replay, and ``signoff sim signoff/adpll.toml model`` at ss and ff with the clearing driven from S and SB.
- **No table of one entry a zone can remove most of the INL (attempt 3 of 3 on ``tdc_inl``).** The logic's table is learnt and applied correctly. On the plant that it is given it lies within 0.03 to 0.04 fine LSB rms (at most 0.09) of the exact table of that plant and cuts the plant's INL from 0.30 to 0.51 fine LSB to 0.07 to 0.09. Its sign agrees with ``qe_cancel.sv``, its zone index with the decode (code mod 52), and its temperature scaling and eighth-LSB steps are exact. The INL comes from stages whose selected node falls being wide and stages whose selected node rises being narrow. Seed 4 reads 12.0 against 6.4 ps at -40 °C and 12.3 against 7.5 ps at 105 °C, with a mean of 9.2 and 9.9 ps, and the nominal sweep reads 10 windows on falling node 7 and 6 on rising node 8. The sampler holds a rising node about 1.3 to 1.7 ps later than a falling one (111.5 to 111.9 ps against 110.1 to 110.3 ps after FB), and the digitizers' threshold (0.335 V) lies below mid-supply. With 13 stages every node rises in one half of the ring period and falls in the other, and both halves read through the same zone. The part of each seed's error that changes sign between the halves reaches 0.94 fine LSB, and the part that a table of 52 entries can correct is at most 0.13 to 0.41 LSB. The plant's zone widths average the visits of both halves, which the lock range splits unevenly, so the learnt table leans to the more visited half, and seed 4 rises from 0.24 to 0.35 coarse steps with it where a table weighing both halves alike leaves 0.24. The bench now prints ``tdc.seed_inl_floor_coarse``, about the least INL that a table of one entry a zone can leave. Taking out each code's mean over a whole ring period (104 codes) instead of half leaves at most 0.018 coarse steps, so the row needs a table over the whole ring period in the logic and the plant, or a sampler that holds rising and falling nodes at the same time. Runs: replay of the saved conversions of the CI run of commit 6ea5035 with fresh Icarus runs of the table refresh, and the tests in ``tests/test_tdc_composition.py``.
- **A ladder of seven sized gates moved ``tdc_order``.** Seven long pass gates (308 to 63 nm, 16 devices) in place of the ladder's 28 equal ones kept every tap within 3.4 mV at tt and 10.7 mV at ff -40 °C, but one seed read a step back at -40 °C (``tdc_order`` 1, a met row) and the INL rose to 0.228 and 0.263 coarse steps. The ladder keeps its 28 gates. Run: ``signoff sim signoff/adpll.toml tdc --corner tt`` on the cut ladder.

Logic and its entry into ngspice
--------------------------------

- **ngspice hung at full CPU with a 38-bit output port.** The Icarus shim of d_cosim carries 32 bits a port. The wrapper declares two output ports. Run: cosim probe decks.
- **Bits came out reversed.** The shim maps the first node of an XSPICE list to the top bit of the port, so every list runs from the top bit down. Run: ``cosim_smoke``.
- **Each REF edge clocked the logic twice.** An adc_bridge reports an unknown level between its thresholds, and both 0 to X and X to 1 are Verilog rising edges. REF and RST_N count as high only when known to be 1. Run: ``cosim_smoke``.
- **A missing presets file printed FATAL and ngspice still exited 0.** The loop bench reads its logs for errors. Run: ``cosim_smoke`` without ``presets.txt``.

Logic sequences and calibrations
--------------------------------

- **The in-lock period window read 0 on transistors.** MODE rose just after a REF edge with that edge's window open, so the close multiplexer switched to REF while REF was high and closed the window at once, and the logic discards a 0. TDC_EN and TDC_MODE now change on the REF fall, the filter and LMS loops are held on the stale and period cycles, a missing period counts in PERIOD_MISSES, and the plant gives the period on the third rise after MODE. Runs: ``tdc_window`` at tt with MODE 60 ps after REF, ``tdc_gain`` at commit 63a67bf, logic bench.
- **The first fill wrote every table entry at -127.** The sum of the prefix sums of the zone widths (about 2.3e10 in 2^-22 fine LSB) overflowed its 34-bit register. It is 40 bits wide now. Run: harness cold start on N = 22.2 with the behavioural plant.
- **The fill misplaced zone edges by up to 0.23 fine LSB on a converter with zones spread by ±30%.** In lock the fine code dithers by one code, which moves the reading back and forth by about a quarter of a fine LSB each cycle. Booking each step of the sweep to the zone of the later reading moved time from one zone to its neighbour on every swing across their edge. Each step is now shared between the zones of the readings at both its ends, and the table error fell from 0.43 to 0.10 fine LSB. Run: logic bench, case ``fill_known_widths``.
- **After the fill the background LMS moved entries of a perfect converter by up to ±0.35 fine LSB on N = 17.78.** On the noiseless plant the quantization error of a fractional channel repeats with the modulator's pattern, and the sign-sign LMS learns it. The bench judges the table as the fill left it and the lock by its phase error. Run: logic bench, case ``search_ss``.
- **The first in-lock band step moved the phase by 73 ps.** The band moved on the edge where the step was issued, but the filter adds the step's fine offset one edge later, so the ring ran one band step fast for a whole cycle. The band now moves on the edge where the fine offset lands, and the integral that refines the step is read one edge after that. The transient fell to 6.6 ps and the refined step came within 0.1 code of the plant's. Run: harness, N = 22.2 with a ramp from 25 to 105 C over 100 us.
- **Listed misses: with ring jitter of 0.1 ps rms a cycle the fill left 0.375 fine LSB in its worst zone and a gain 1.01% off.** The loop corrects the ring's own phase walk with its codes, and the fill books those code changes as phase that the loop added. Eight sweeps instead of four brought the worst zone to 0.25 fine LSB, but they lengthen the cold start by about 4,100 cycles, and at 0.01 ps a cycle, about the jitter of a ring at -85 dBc/Hz at 1 MHz, four sweeps with 1 ps rms of converter noise gave 0.125 fine LSB and 0.09%. The fill stays at four sweeps. With the MASH preset for the fill (below) the same cases read 0.25 fine LSB, at the bench's limit, and about 0.2% in gain, so both checks of ``cold_noisy`` stay listed. Runs: logic bench, cases ``cold_noisy`` and ``cold_converter_noise``.
- **The cold start locked up to 1,000 cycles later after small changes to the search.** The fill waited for the next sweep of the MASH, whose phase depended on everything before it, and three cases that go to standby at cycle 17,000 lost their lock before it. The MASH accumulator is now preset when the loop closes on the fill channel, so that its first sweep starts 80 cycles after the settling time, and the cold start on N = 22.2 locks at cycle 16,422. Run: logic bench, cases ``wake_10ui``, ``wake_phase_sweep``, ``standby_codes_kept`` and ``ramp_band_step``.
- **The logic bench took 341 CPU-seconds of its 360.** Two thirds of the Icarus time went to the 52 separate processes of the table entries, which all woke on every REF edge. The entries are now written from one process, and the bench with four more cases takes about 210 CPU-seconds. Run: ``signoff sim ... logic``.
- **The logic maps to 51,681 generic cells against the 30,000 aimed at for the flow.** Attempt 1 shared one multiplier and one divider in the fill (55,981, commit d8b3897). Attempt 2 shared one zone store between the fill and the table's counts (51,681, commit f084ce8). Attempt 3 put the sequencer's one-shot products on a sequential multiplier (49,865), but the 29 cycles it added failed ``standby_codes_kept.codes_entering_0``, whose fine code dithers by one before the hold, so it was dropped. The rest runs every cycle or holds 52 zones (``doc/design_review.rst``, T4). Runs: Yosys as in the README, logic bench.
- **The logic bench took 1,243 CPU-seconds after the logic was resized, against 744 before.** The table's sums and entries and the fill's zone store were written from loops over all 52 zones on every REF edge, so that every zone took one shared next value, and Icarus walked those loops every cycle (the table alone simulated 20 times slower, 53 against 2.7 CPU-seconds for 300,000 cycles). The loops now run only on the cycles that write, and the bench takes 755 CPU-seconds with every check as before, for 736 more generic cells. Runs: ``signoff sim signoff/adpll.toml logic`` at commits f9bdfaf and d8b3897, and a scratch testbench of the table.
- **The reset test found 49 unknown output bits before the first REF edge.** The testbench held RST_N low from time zero, and with no falling edge no asynchronous reset ran in simulation. RST_N now starts unknown and is driven low, as at power-up. Run: ``reset``.
- **On the converter's composed zones the fill read the gain wrong and the cold start never locked at tt and ss.** The composition left 12 of 52 zones unread at tt and 29 at ss. The fill counted a zone only when it and both its neighbours had been visited, and took the gain as the counted zones over their time, each as if it were one fine LSB, so an empty zone removed three zones from the count. A sweep was also folded into zones before it was cut, so a sweep shorter than half a ring period that crossed the zone boundary read zones 0 and 51 as its ends and wrote the zones it never crossed as empty (7.2% on the gain at a 15 ps stage). The fill now cuts each sweep at the first-stage carry and reads it in the unwrapped code. A code's time goes to its zone as one visit once the sweep has passed it, a code that never occurs inside the run is a visit of zero width, each zone's width is its time over its visits, and the codes at both ends of a sweep are left out. Where every zone is swept the entries are scaled to 52 fine LSB over the summed widths, and otherwise the entries on the swept arc are scaled from the gain window and the rest are kept. The fill's gain is the least-squares slope of the code against the loop-corrected time over whole sweeps, and the fill raises CAL_FAIL where it differs from the gain window's by more than 5%. The new logic-bench cases with 1, 4 and 12 empty zones, four zones of 0.2 ps, empty zones at both ends of the sweep and stages from 13.6 to 15 ps all lock with the fill's gain within 0.5% and the table within 0.14 fine LSB. On the composed zones the model's cold start locks at tt, ss and ff again. Runs: logic bench at commit f8a6a70, and ``signoff sim signoff/adpll.toml model`` at tt, ss and ff at commit c2239e1.
- **With two codes of lag, converter noise put 0.25 fine LSB into the fill's table.** At 1 ps rms of converter noise a reading ran two codes ahead of the sweep often enough that a code was added to its zone while it was still being crossed, and the readings that followed in it were lost. ``cold_converter_noise`` read 0.252 fine LSB against its limit of 0.25, where it had read 0.125 before the fill was rewritten. A code now waits for a reading three codes past it, and the case reads 0.127 (``cold_noisy``, with ten times the ring's jitter, 0.38 against 0.50). Run: logic bench at commits 60f9f75 and 9959624.
- **Listed miss: the fill's least-squares gain carries the INL's own slope where a sweep lasts about half a ring period.** On zones spread by ±20% at a 14.1 ps stage the fill's gain read 1.58% off. Over the plant's transfer alone, 160 such converters give a median of 0.4% and up to 2% near a 14 ps stage, against under 0.3% at 10.4 ps, where a sweep covers 1.35 half periods and the INL's slope averages out. The gain window is exact to about 0.1%, so the entries on a partial arc are scaled from it and the table of that case meets its limit (0.10 fine LSB), while the fill's gain stays a listed miss. Runs: logic bench, case ``fill_stage_14_1_spread``, and a scratch fit of the plant's transfer.
- **The background LMS learnt the loop's own error on channels whose readings fall in clusters of zones.** On N = 25.75 the readings fall in eight clusters of about three zones, which passed the old gate of 16 zones in 64 cycles, and the entries of a converter with no INL walked to 3.25 fine LSB in 200,000 cycles and to 2.4 LSB through a 1 ms ramp, with excursions of the lock point to 5.2 ps through the ramp. The table now learns only on a channel within 2^-6 of an integer, from error signs summed over whole sweeps of the first-stage accumulator, in up and down pairs, and never moves a zone that is not read. No entry moves on 25.75 at constant temperature or through the ramp, on a converter with no INL and on one with zones spread by ±30%. Runs: logic bench, the ``lms_clusters`` cases, at commits 51ed6a9 and 05e9d40.
- **With a dead band of an eighth, the LMS moved the spur at ss from -31.6 to -29.5 dBc.** The converter composed at ss reads two codes a stage, each about 7.5 ps wide, and the loop follows part of that coarse staircase on 22 + 2^-8, so the error signs of a zone lean one way without any error in its entry. Over the four spur channels, with the table held, the worst spur was -31.6 dBc at ss, -36.0 at tt and -42.5 at ff, with a band of an eighth -29.5, -36.0 and -38.7, with a quarter -30.8 at ss, and with a half -32.0, -35.9 and -42.9. A zone now steps only when three of its readings in four share a sign. The price is tracking: with one stage that slows by 0.4% a degree, the table follows the INL from 0.62 fine LSB to 0.39 over a 1 ms ramp to 105 °C and to 0.35 after a further 200 µs, against 0.27 with a band of an eighth, and ``lms_near_integer`` no longer moves any entry. Those checks stay listed misses. The ss converter is the cause, and its repair should let the band come back to an eighth. Attempt 1 of 3 for the table's tracking. Runs: scratch spur runs of the model's scenarios with the fits and zones of ``signoff sim ... model`` at commit 60f9f75 at each corner, and the logic bench at commit 1518f6d.
- **The first clean-clone CI run of the rewritten fill stopped the logic bench and the model bench at tt at their time-outs.** The logic bench, 41 cases on four processes, did not finish within its 10 minutes beside the converter bench, and the model bench at tt, which now runs past the cold start through the jitter and the ramp, did not finish within its 30. Both printed nothing that a row could judge. Their time-outs are now 30 and 60 minutes, and in the next clean-clone CI run both finished (1,446 and 1,255 CPU-seconds) within a CI time of 81 minutes. Runs: clean-clone CI of commits a89e7a3 (stopped) and 46efaf5.
- **After standby during an in-lock band step's refinement, the next step landed 113 fine codes off and raised LOL.** The refinement's flag was cleared only when its count ended, so after the wake the count read the integral that the wake reloads as the step's error and put it into the shared trim. Standby on the edge that issued a step also left its band move due until after the wake (146 codes off). Standby, a retune and START now end the refinement, and a step issued on that edge is dropped. Runs: ``standby_in_step_refinement`` and ``standby_on_step_edge`` on the RTL of commit 19c5242 and at commit 8dc2330.
- **After a retune from 22.2 to 22 + 2^-12 the table reached LOCK 0.43 fine LSB from the INL.** The die had warmed by 60 °C with the table held, and the background LMS moves an entry by 1/128 fine LSB a sweep of 4,096 cycles, while the sequencer waited 1,024 cycles. The table is now filled again on n + 2^-10 before LOCK. Runs: ``retune_after_drift`` on the RTL of commit 19c5242 and at commit aca4d2f.
- **The first refill after a retune raised CAL_FAIL.** The fill's gain is checked against the gain window, which was last taken at the cold start, and 60 °C later the converter's stage had grown by 6%, past the 5% allowed. The refill now takes 16 new gain windows first, as the cold start does. Run: ``retune_after_drift`` on the RTL of commit aca4d2f without the new gain windows.
- **A START during the cold start's fill raised CAL_FAIL.** The fill takes a start only when idle and has no abort, so the fill that START left behind stayed busy with the loop open, ignored the next cold start's fill and then finished on that loop's readings with a gain 100% off. START during band search likewise went on with the old search's result. A START is now held until the search and the fill are idle. Run: ``start_during_fill`` on the RTL of commit 56db812.
- **After wakes from -40 to 105 °C the model's bandwidth was 7.03 to 7.30 MHz.** NORM kept the cold start's fine
  step, which grows by about 20% at 5.5 GHz over the range (loop gain 1.18 to 1.21). Each frequency check now counts
  32 codes either side of the held code and scales that slope by (N / f)^2 to the channel (5.58 to 5.81 MHz). Its
  divisions take 24 quotient bits, so relock did not grow. Runs: ``model`` at each corner on commit 78e42cf with the
  wake rows (commit abe78f4) and at commit 0e4ec8a.
- **The documents let RETUNE reach any N from 17 to 26, and it reaches seven band steps.** Retunes from 22.2 to 17
  set CAL_FAIL with the cause "no band reaches the channel", and one to 26 at ff -40 °C closed with the fine code at
  255 and neither locked nor failed, since the check's correction stops at seven band steps and 5.55 to 4.25 GHz is
  about 11 bands at tt 25 °C. ``doc/registers.rst`` now gives that reach and sends farther channels to START.
  Runs: scratch retunes at tt and ff on the RTL of commit 7f4725a around the behavioural plant.

Loop
----

- **The behavioural oscillator never ran.** ``$isunknown`` on the codes did not work inside the free-running loop in Icarus 13, so the ring waited forever. The test is now a reduction XOR against X. Run: behavioural loop in Icarus.
- **"Time reversal in Icarus Shim VPI" in the behavioural loop in ngspice.** The behavioural oscillator, divider and converter schedule their own delays, and d_cosim cannot take back Verilog time when ngspice rejects a time step. The behavioural loop was closed in Icarus alone, where it settled from a capped 2 ns first window, and the ngspice loop runs the transistor blocks with a logic wrapper that schedules nothing of its own. Run: ``loop --behavioural dco,mmd,tdc``.
- **One kit buffer with its extracted parasitics took a minute for 20 ns.** Its operating point took 615,000 iterations with the default sparse solver. With KLU it takes 809. The loop deck uses KLU. Run: kit buffer deck at tt.
- **The loop's operating point failed with "timestep too small".** The converter's latches and the divider's dynamic nodes have no unique DC state. The loop starts from zero volts (``uic``) with the supply ramped over 50 ps. Run: ``loop`` at tt.
- **The loop railed at FINE 0 with a phase error growing by about 40 fine LSB a cycle.** The ring ran at 5.68 GHz in the loop against 5.55 GHz in its own deck at the same codes. The bias node carries 1 pF and settles over about 10 ns, and the oscillator's deck enabled the bias together with the ring and measured from 3 ns, while VBP was still falling from 0.30 V to 0.24 V. Every tuning figure of that deck was taken on an unsettled bias. The deck now enables the bias first, as the start-up sequence does, and BAND 45 FINE 122 reads 5.69 GHz. Runs: ``loop`` at tt (first release), ``dco_freq`` at BAND 43 and 45 with the bias enabled first.
- **Started from zero volts, the loop's oscillator first ran 3% fast.** The bank switches' floating nodes leak back only slowly. Bias, oscillator and buffer now start from their own operating point with the bias enabled and the ring held off, computed by the bench at the preset codes, and the bench corrects the fine preset from the open-loop frequency of its probe run. Runs: ``dco_freq`` with and without ``uic``, ``loop`` probe at tt.
- **At tt the loop held a phase error of -14 fine LSB (-36 ps) five fine codes below its preset.** The probe that corrected the fine preset ran without the converter, and in the loop the ring needed about 4.6 MHz less than the probe had measured. The converter's ring heads share VBP with the oscillator, and its conversions probably kick that node. At Ki = 2^-10 the integrator removes such an offset over about 100 cycles, longer than the 50-cycle run. The probe now runs the whole loop, converter included, held in reset, and reads the frequency over two whole REF cycles. Run: ``loop`` at tt, fourth release.
- **The ring's frequency moves with the simulator's time step.** The oscillator's deck at BAND 45 FINE 122 gave 5.5497, 5.5481 and 5.5435 GHz with a largest step of 1, 2 and 3.5 ps, about 7 fine codes between the ends. The converter's bursts shorten the steps of the whole loop, so a probe without them misreads the loop's frequency. The loop's probe includes the converter. A scratch loop with a 2 ps largest step settled the same way as with 3.5 ps (about -15 fine LSB held by the proportional path), so the step does not explain the closed-loop offset below. Run: ``dco_freq`` at three largest steps, scratch ``loop`` at tt with a 2 ps step.
- **The probe runs are gone.** The loop bench ran up to four open-loop probes to correct its fine preset, which cost about a quarter of its CPU time. The loop now runs once. It is held in reset with the converter converting, and at 11.5 ns ngspice stops, writes the hold and calls the bench's plan, which reads the open-loop frequency over two REF cycles and the FB phase, restarts the REF train at the phase that puts FB 30 ps late on the first reading, and sets the release. The plan alters the REF and reset sources and the run resumes. Run: scratch ``loop`` at tt, 8 cycles (preset error 30.8 ps against 30).
- **A ``uic`` start kicked the bias filters for about 30 ns.** Held in reset, the loop ran at 5.31 GHz after 1 ns and climbed to 5.536 GHz at 15 ns, and the oscillator's deck started the same way from its own settled state ran at 6.06 GHz in the first ns, fell to 5.38 GHz and was still 12 MHz low at 14 ns, with VBP at 0.277 V against 0.239 V. With ``uic`` the inner nodes of the FinFETs, which ``.ic`` cannot reach, start at 0 V and jump in the first step, and the 2,000-fin head of the ring couples that jump into the 1 pF VBP filter. The loop now starts from an operating point with every node pinned, so that only the inner nodes are solved. A 1 ns run from zero volts gives the latches and counters their state, and bias, oscillator and buffer take theirs from the last point of a 24 ns run of the oscillator's deck. VBP then stays within 0.5 mV of 0.2389 V from the start. Runs: scratch ``loop`` at tt, 3 ns scratch loops and 16 ns decks at BAND 44, FINE 133.
- **The kit buffers on the bank codes tuned the ring about 8 fine codes high.** From the same settled state the loop ran at 5.557 GHz, against 5.5499 GHz in the oscillator's deck. The bank's control nets carry the ring's common-mode ripple through the varactors (FINE6 moved by ±50 mV and BAND5 between 0.70 and 0.74 V behind an HB1xp67), while the deck holds its pins with ideal sources. With ideal sources in the loop it ran at 5.5493 GHz, and with BUFx4f buffers at 5.5540 GHz. The loop bench now runs the oscillator's deck with its codes and enables behind the same kit buffers as the loop, and its fine step is read that way too (0.853 MHz against 0.920 MHz). The oscillator's own decks still use ideal sources on the pins, so their frequencies sit about 0.15% below the loop's. A driver or decoupling for each bank bit inside the oscillator would make its pins hold whatever drives them. Runs: 3 ns scratch loops with HB1xp67, ideal sources and BUFx4f on the bank codes.
- **The oscillator's deck read the ring 13 fine codes fast for the loop.** Its 20 cycles start 3 ns after the ring, while VBP still recovered from the ring's start, and the loop needs the settled frequency. The bench takes the frequency for its preset from a 24 ns run of the deck measured from 20 ns, and uses short runs only to choose the band and the step. Where two adjacent codes straddle the target, the fraction is placed with their own step, because one code step can differ from the mean by 25% (1.79 against 1.45 MHz at BAND 47, FINE 173). Runs: ``dco_freq`` at BAND 44, FINE 119 in 1 ns windows (5.5627 GHz after 1 ns, 5.538 GHz after 15 ns), ``loop`` at tt.
- **The modulator reached FB two windows after the first reading.** After a planned +30.8 ps on the first reading, FB came 36 ps earlier on each of the next three windows. While reset is held FB divides by 22, and it keeps that modulus for the two windows after the first reading, because the first modulus is computed on the first REF rise after reset, loaded by FB a cycle later and moves FB from the cycle after that. The logic's residue for those windows was zero, so the loop read a step from -7.8 ps to about -80 ps (-49, -73, -78 and -83 ps on windows 1 to 4), and the model, which started with the modulator running, compared unlike starts. The MASH now starts from the debt that the two held periods leave. Its first accumulator resets to 2f, a whole period owed (f of one half or more) is added to the first modulus, and the residue pipeline resets to 0 and -f, so the residue follows the moduli that FB counts from the first reading on. ``tb_mash11`` checks the residue from the window that releases reset, and the model's ``reset_residue`` starts the same way. In an 11-cycle loop the first eight readings were -7.8, -15.6, -2.6, -5.2, -2.6, -7.8, 0 and 0 ps. That run took about 24 minutes and stopped before its count, because the eleventh FB edge falls after the end of an 11-cycle run, so the bench now needs at least 12 cycles. Runs: scratch ``loop`` at tt, 8 cycles, the settling run at commit 8c8932a, and ``loop`` at tt with ``loop_cycles=11`` on the logic of commit 496e7dc.
- **The loop read the planned +30 ps preset error as -7.8 ps.** The plan placed FB 330.8 ps after REF, and the logic read 292 ps on that window. The converter reads a window between equal inverters 35.0 ps short at tt (code 102 for 300 ps in the bench's own ``tdc_window`` run), and in the loop its first reading was 38.6 ps short, so the loop locks about 35 ps later than the 300 ps target. A step of -7.8 ps is about the size of the converter's reading errors, which left little response to compare with the model. The plan now places FB later by the offset of the window run, and ``loop.preset_error_ps`` is the error that the logic read on the first window, which is where the model starts (the waveform's offset is printed as ``loop.preset_fb_ps``). Runs: the settling run at commit 8c8932a and its ``tdc_window`` deck.
- **The loop stopped at 36.58 ns with "timestep too small".** In the first tt run on the repaired converter and the new oscillator, ngspice cut the step to 4e-24 s on the fifth REF rise after the restart and exited 0, and the bench stopped on the line in its log. The log names no node. A rerun that saved every node shows nothing leaving the rails by more than 18 mV at the stop, and the fastest nodes are the REF buffer's output rising and the divider's retiming node (``xmmd.xs.y``) falling, both at about 0.13 V a ps within 5 ps of each other, while the converter's window opens on the same edge. It is the first window of the run with FB 185 ps after REF, so the converter's regenerated node 12 or its arbiter may also be switching there. The same symptom in the model's sweep deck was cleared by ``minbreak=10f``, but a rerun with it stopped at the same time and step, so the loop deck does not set it. A run with Gear integration in both the loop and the oscillator's deck passed that edge, but held in reset its ring ran 6.1 fine codes above what the deck gave at the same codes, because Gear's damping of the ring depends on the step and the loop's steps are shorter, so Gear does not serve the presets. Runs: ``loop`` at tt, first run on the repaired converter, its rerun with ``minbreak=10f`` and a scratch rerun that saved every node to 36.58 ns, and a scratch ``loop`` at tt with Gear (BAND 48, FINE 77.2).
- **The loop's step collapse was cleared by merging breakpoints within 1 ps.** With ``minbreak=1p`` a copy of the stopped run passed 36.58 ns and ran on to its 42 ns stop with trapezoidal integration. The logic's bridges put their breakpoints 1 ps after each REF crossing, close to the sources' own corners, and 10 fs was too short to merge them. The loop deck now sets ``minbreak=1p``, which leaves the 3.5 ps largest step in charge. Run: scratch copy of ``loop`` at tt to 42 ns.
- **The settling run met lock_typical but did not settle to ±2 fine LSB.** The whole 45-cycle tt loop on the repaired converter ran to the end in 4,200 CPU-seconds: 7.60 ps rms over the last 32 cycles, 0 count errors, correction sign 1, no saturated reading, and the held loop -0.18 fine codes from the oscillator's own deck. The mean error of the last two 16-cycle halves was -3.38 and +3.06 fine LSB, so the error still swings through zero with the slow pole at the end of the run. Attempt 1 of 3. Run: ``signoff sim signoff/adpll.toml loop --corner tt`` at commit 8c8932a in a scratch clone with the bench's time-out raised.
- **The model's response to the preset error differed from the loop's by 136.7%.** The loop divides by the held modulus for two cycles after reset, so its first readings step from +30 ps to about -42 ps, while the model starts with the modulator running. Attempt 1 of 3. Run: the same settling run.
- **The held error came from the start's kick, and with the new start it is within ±2 fine LSB.** The model, started as the old logic and divider started (residue predicted as zero for the first three windows) and from the loop's own first reading, gives -2.81 and +2.47 fine LSB over the last two 16-cycle halves, against -3.38 and +3.06 in the run. The kick moved the integral by -0.70 fine codes within 20 cycles, and at the slow pole of 0.988 about 0.60 codes of it were still there at the end. With the start fixed and the same first reading the model gives -0.08 and +0.14, and +0.36 and +0.20 with the preset 0.18 codes off as the held loop measured, so neither the preset nor the limit cycle of the quantised fine code explained the miss. The settling run on the MASH's new start, from a first reading of +33.8 ps, gave 1.75 and 0.06 fine LSB, 3.19 ps rms over the last 32 cycles, 0 count errors, correction sign 1 and no saturated reading, in 3,528 CPU-seconds. The first half still carries the slow pole's share of the planned step. Attempt 2 of 3. Runs: scratch model on ``response.txt`` of the settling run at commit 8c8932a, ``signoff sim signoff/adpll.toml loop --corner tt -D loop_cycles=45`` at commit 01061df.
- **With the starts alike, the model's response still differed from the loop's by 42.7%.** The model started as the old logic and divider did, from the loop's first reading, agrees with the recorded response of commit 8c8932a within 16.7%, so the 136.7% came from the unlike starts and the converter's offset. In the run at commit 01061df both start the same way, from +33.8 ps, and the loop's readings fall faster than the model's over cycles 1 to 4 and lie above them over most of cycles 5 to 16. The converter's reading, less the waveform's FB offset with the residue taken out, moves between -47.3 and -27.3 ps from window to window (5.5 ps rms), while the model's converter has equal quarter stages and no offset. With those per-window errors added to its readings the model agrees within 19.4%, and within 10.8% with the held loop's open-loop error as well. The model needs the converter's own zone edges (the ``model`` and ``tdc_inl`` rows in ``signoff/pending``) before it can agree. Attempt 2 of 3. Runs: the settling run at commit 01061df, scratch model on its ``response.txt``.
- **A window of the converter sweep stopped with "timestep too small".** The 322.10 ps window cut the step to 2.5e-24 s at 3.85 ns, at node ``x1.qr``, about where FB's source returns. With ``minbreak=10f`` the same deck stopped at its last point (4.32 ns, at ``xbias.vref``). With ``minbreak=1p`` it ran through, and the 319.50 ps window gave the same word with and without it, so the sweep's decks merge breakpoints within 1 ps. Runs: first agreement run at commit 3acd0c1, scratch copies of the two windows' decks.
- **Read through the converter's own transfer, the model differed from the loop by 34.8%.** The loop bench now sweeps single conversions of the ``tdc_window`` deck at tt over the windows that the model visits with two stages to spare, 82 windows a quarter stage (2.60 ps) apart from 233.76 to 444.22 ps, three decks at a time. The model reads every window through that transfer, and starts from the held loop's open-loop frequency (-0.18 fine code) and from the first FB edge (65.86 ps after the target). The sweep shows the code held over up to seven windows and then stepping by 6 or 7 LSB, so the reading error is a sawtooth between -31.1 and -49.3 ps (5.6 ps rms) that repeats about every 18 ps of window. Over the first 25 cycles the model gives exactly the loop's reading on 19 cycles and is one LSB off on four more. On cycles 5 and 14 it is 20.8 and 18.2 ps low, and these two carry nearly all of the figure (6.7% without them). Their windows (358.5 and 379.7 ps) lie between two swept windows that straddle a 7 LSB step, the loop read the upper code, and the transfer puts the step midway, 1.3 and 0.9 ps later. The steps of the transfer must be placed to a fraction of a ps (for example by bisection between the swept windows), and the deck's window must be checked against the window at the converter's pins in the loop, before the model can agree. The sweep costs 3,540 CPU-seconds, about as much as the loop's own transient. Attempt 3 of 3. Run: ``signoff sim signoff/adpll.toml loop --corner tt -D loop_cycles=45 -D loop_reuse=build/signoff/loop45/spec/loop/tt`` at commit f82af0a, which recomputes the agreement of the settling run of commit 01061df from its presets, plan, waves and logic log (3,582 CPU-seconds).
- **Conversion trains read up to 4 LSB off the same windows converted alone, so the sweep keeps its single windows.** The agreement sweep converts one ``tdc_window`` deck a window, 82 of them in 4,305 CPU-seconds in the settling run at commit 9f5c3bc. To cut that, the 82 windows of the run at commit 01061df were read in one train of ``tdc_train.sp`` with a conversion every 1.6 ns, as the converter bench's own sweep runs it, in 1,985 CPU-seconds. Of ten windows then converted alone, four read the same code in the train and six did not, by up to 3 LSB either way. 257.1, 400.1 and 420.8 ps read 80, 136 and 145 in the train against 83, 139 and 147 alone, each below a shorter window of the train. At 257.1 ps both read the same PH, but the train's flash gave FL = 111 and the single window's 000, so the flash probably keeps part of the previous conversion. A 12-window train at 2.4 ns read five of the six as alone, so the bench was changed to two trains at 2.4 ns, with every window that a train reads below a shorter one converted alone as a check. On the settling run's 82 windows those trains took 2,435 CPU-seconds and differed from the run's own single windows on 15, by up to 4 LSB (257.3 ps read 80 against 83 and 421.0 ps 144 against 147 once more, 278.0 ps 95 against 91, and twelve more by 1 LSB), and the check stopped the bench at 257.3 ps. The previous conversion probably still reaches a window 2.4 ns later, and a train at the loop's own 4 ns would cost about as much as the single windows, so the sweep keeps one deck a window. Its decks now ask for ``minbreak_ps=1`` in the deck's own parameters, where the bench used to edit the deck's ``.options`` line, and every other caller runs the deck as before (through ``tdc_gain``'s conversion at 300 ps the log is the same line for line). Runs: a scratch 82-window train at 1.6 ns, ten single windows and a 12-window scratch train at 2.4 ns, at tt on the converter of commit 9f5c3bc, and ``signoff sim signoff/adpll.toml loop --corner tt -D loop_cycles=45 -D loop_reuse=build/signoff/loop45c/spec/loop/tt`` at commit 731132b.
- **Open: on the repaired converter the model differs from the loop by 22.1%.** In the settling run at commit 9f5c3bc the model, reading every window through the run's own sweep of single windows, gives the loop's reading on 16 of the first 25 cycles, and most of the figure comes from cycles 7 to 10, where it reads 2 to 4 LSB (5 to 10 ps) low. The agreement row was missed three times before (attempt 3 of 3 above), and this figure is the same method on the repaired converter. Run: ``signoff sim signoff/adpll.toml loop --corner tt -D loop_cycles=45`` at commit 9f5c3bc.
- **On the repaired converter the settling run held +2.12 fine LSB over the first of its last two 16-cycle halves.** The 45-cycle run at tt gave 2.44 ps rms over the last 32 cycles, 0 count errors, correction sign 1, no saturated reading and an open-loop error of -0.18 fine codes, but a held error of +2.125 and +0.312 fine LSB against ±2. The loop read +36.4 ps on its first window, where the plan aimed at +30 ps with the 300 ps window's offset (-32.4 ps). The model, started the same way and reading every window through the run's own swept transfer, gives +1.94 and 0.00 over the same halves. With an ideal converter it gives +1.56 and -1.07, and +0.88 and -1.57 when the oscillator also runs at the deck's frequency instead of the held loop's, 0.18 codes lower. First readings of 30, 33.8 and 36.4 ps through the ideal converter all leave 1.56 to 1.63 in the first half, so the size of the step hardly matters. The first half carries the slow pole's share of the step and of the preset's 0.18 codes, about 1.6 fine LSB, and the converter's staircase adds the rest. Each stage's code jumps by 4 to 7 LSB and then creeps (the open ``tdc_fl_missing`` row), and moving FB on the first window from 52 to 63.4 ps after the target moves the model's first half between +1.06 and +1.94 as the first reading steps along the staircase. The fix is in the converter, whose samplers must close both switch halves within a few ps so that every stage reads four even quarters, and it is not done yet. The run at commit 01061df, before the converter's wire load and flash repairs, gave +1.75 and +0.06. Attempt 3 of 3. Runs: ``signoff sim signoff/adpll.toml loop --corner tt -D loop_cycles=45`` at commit 9f5c3bc (``build/signoff/loop45c``, 8,693 CPU-seconds), scratch model on its presets, plan, logic log and transfer.
- **The loop bench took far more than the 40 CPU-minutes planned at tt.** The loop has 1,078 FinFETs in its blocks (converter 634, divider 309, oscillator 102, buffer 21, bias 12) and 100 in kit cells. A 4 ns profile of the held loop took 5,187 Newton iterations (about 4.5 a time point at the 3.5 ps largest step) at 15.3 ms each, 89% of it in matrix load, which is 21 CPU-seconds a ns. After release, when the fine bank's bits switch every cycle, the run took about 30 CPU-seconds a ns, so the 197 ns transient alone takes 90 to 100 CPU-minutes, and the bench sets CI's wall time. The bench lost its probes (about 55 ns of transient), its hold is 11.5 ns, the divider lost 32 devices, and the logic's 29 input cells became their 0.28 fF pin capacitance (58 FinFETs), but the converter's repair added 179 FinFETs and about 45% to the time per iteration. A leaner converter, or the two-run form at tt as well (which V3 of the design review rejected to keep ``lock_typical`` on transistors), would be needed to reach 40 minutes. Runs: 4 ns ``loop`` profiles with ``acct`` before and after the converter's repair, ``loop`` at tt. The settling run now takes 30 CPU-minutes (the note on CI below).
- **Open (ss): about one reading in four saturates (700 to 1,800 fine LSB) and throws the fine code to 255 for one cycle.** The ss presets needed FINE 245 of 255, and the converter's stage is 15.4 ps there. The loop still met 5.16 ps, with no count error. The transistor loop no longer runs at ss (see the CPU note below), so ``loop.saturated_readings`` is measured at tt alone. Runs: ``loop`` at ss, scratch and in CI.
- **The first loop at ff stopped within 4 ns with "timestep too small".** ngspice reported a singular matrix at a thermal node of the first divider cell and at a kit buffer's parasitic node at -40 °C. The whole loop no longer runs at ff, and the ten cycles in lock that run there stop for the causes in the three notes below, none of them a circuit node. Run: ``loop`` probe at ff, 6 ns variants.
- **The settling run did not fit CI.** The 45-cycle run took 8,693 CPU-seconds at commit 9f5c3bc, 4,305 of them its sweep of 82 single conversions for the agreement, so CI ran 14 cycles and ``lock_typical`` went unmeasured. The divider's Gray counter moved into the logic (128 FinFETs), the sweep gave way to the converter's composition from sixteen conversions a REF period apart, and every other bench now runs below the loop in priority. The run takes 1,796 CPU-seconds of transient and 2,409 in all with 1,154 FinFETs in its blocks. Run: the clean-clone CI run of commit 19c5242 (3.324 ps, agreement 11.66%).
- **At a 2 ps largest step the loop bench's oscillator deck stopped at its last point.** The oscillator's settled-state deck, with 4 ns of 24 ns left to measure, stopped with "timestep too small" at exactly its stop time at the kit buffer on ENB, also with ``minbreak=1p``, a stop time of 24.01 ns and a 0.5 ps print step, while every measure had been read. At 1.999 ps and at 2.5 ps it ran through. The settling run outside CI therefore uses 1.999 ps. Runs: ``signoff sim signoff/adpll.toml loop --corner tt -D loop_step_ps=2`` at commit 19c5242, scratch copies of its ``dco_settled`` deck.
- **At ff the oscillator's deck for the loop's presets stopped with "timestep too small" at a 3.5 ps step.** It stopped at every band, at 0 and 25 °C too, without KLU, with 1,000 Newton iterations and with ``rshunt``, yet ran on the TT card at -40 °C and on the FF card with its gate tunnelling current off (``igcmod=0``, a diagnostic only), so the FF card's gate current sets it, not the solver or a circuit. At 2.5 ps every band runs. Run: ``signoff sim ... loop --corner ff`` at commit 6b6bf4e and copies of its ``dco_b47_f128`` deck.
- **At a 2.5 ps step the ff run in lock stopped at 35.371 ns with "timestep too small".** It stopped half a nanosecond after a REF rise, as the converter's outputs change, also without KLU and with the gate current off, and ran through with ``minbreak=2p``, so the simulator's breakpoint handling of the logic's bridge events sets it. The ff presets and cycles now run at 1.5 ps, with ``minbreak=1p`` kept. Run: ``signoff sim ... loop --corner ff`` at commits cbd45d4 and 6476b25.
- **At ff the run started in lock never paused at the end of its hold.** ``stop when time = 11.5n`` pauses only on a time point that lands on 11.5 ns, and none did at ff, so no ``hold.txt`` was written and the REF train ran on without its restart. The run in lock now pauses on the first point past the hold, and the tt runs keep the exact stop that their figures were taken with. Run: ``signoff sim ... loop --corner ff`` at commits 5e5ecf2 and cbd45d4.
- **At ff the model read the behavioural settling run one LSB low, and agreement read 20.68%.** It read the first
  window at 20.70 ps against the loop's 22.59 ps and stayed about one LSB under. In the loop REF rises in 2.8 ps (20 to
  80%) and FB in 10.1 ps, as the divider's deck gives it, while the composition's deck drives both in 4.9 ps, and with
  FB slowed to 36 ps that deck read 12 to 13 LSB higher, so the edges likely account for the LSB. Not mended. Runs:
  ``loop --corner ff -D loop_part=behavioural`` at commit 803a8ca, and copies of its composition deck.
- **At ff the behavioural settling run stopped at 3.5 and 2.5 ps steps.** It holds no transistor oscillator, so it
  was tried at larger steps to cut its 2,541 CPU-seconds, and stopped with "timestep too small" at 13.16 ns (3.5 ps,
  after the plan had restarted REF and the reset) and at 131.5 ns (2.5 ps). It runs at 1.5 ps, as the rest of the
  bench at ff. Runs: the same command with the step raised for that run alone, on commit 776ab97.

Model
-----

Runs named ``model`` are the model bench (``benches/model.py``) under ``signoff sim`` at the corner named.

- **The sweep deck stopped with "timestep too small" where several fine bits changed at once.** The code sources stepped in 15 ps, and the ideal edges on the banks' large varactor and switch gates collapsed the time step. The edges now take 100 ps, well inside the 0.4 ns skipped after each code change. Later the coarse sweep stopped the same way at every corner, at the breakpoint where BAND4 and BAND5 swap, and ``minbreak=10f`` (as in ``mmd_count.sp``) cleared it. Runs: ``model`` at tt, ``dco_detail`` at the step from fine 112 to 127, and ``dco_coarse`` at 7.4 ns at tt, ss and ff.
- **The same code read 2.6 MHz apart at the start and at the end of one sweep.** The ring's start-up kick moved VBP, and its 1 pF node took about 7 ns to settle, so the first segment still drifted by about 1 MHz a ns. Every sweep held its first code for 8 ns before it measured. With the wider VBP branch the drift is within 0.2 MHz after 6 ns, which the sweeps now wait. Runs: 30 ns and 12 ns scratch decks at BAND 44, FINE 128, before and after the bias change.
- **The temperature fit missed the fine codes at the other temperatures by 4.6 MHz.** The fine increment was scaled with the ring's own temperature factor, but the varactors of the fine bank move with temperature on their own. The fine increment now has its own factor, fitted from fine codes 64 and 192 at each temperature, and the bank's ends (0 and 255) are kept out of the fit as its check. Run: ``model`` at tt.
- **The sweep failed at ss with "segment 0 has 2 rising edges".** Band 8 runs near 1.7 GHz at ss, so a 1 ns segment held one period. The coarse bands are now 16, 32, 48 and 63, and a segment needs two edges. Run: ``model`` at ss.
- **Open: at ff the loop gain after calibration is 0.88.** The band search reads the fine step from codes 64 and 192, and at ff the loop runs at code 139 where the step is 12% smaller, because the fine bank's varactors are not linear in code. The bandwidth is still 4.8 MHz, but the plan allows the fine step 5% of the ±10% loop gain error. Run: ``model`` at ff.
- **Open: the temperature fit misses the bank's ends by up to 12 MHz at ss.** The fine increment's temperature factor comes from codes 64 and 192 only. Relock and the ramp use codes near the middle of the bank, where the fit is exact at its points. Run: ``model`` at ss.
- **The temperature ramp from -40 to 105 °C kept lock at tt but reached 128 ps of phase error.** With the first logic the in-lock band step at -24 °C stepped twice within the loop's latency (band 41 to 42 one cycle before the fine offset, then 43), the band cycled through 41 to 43 and LOL was raised. With the reworked logic and oscillator the ramp takes four band steps and raises no LOL, but each step leaves a phase excursion of 56, 74, 99 and 128 ps (at -8, 20, 52 and 91 °C). The steps were learnt at cold start at -40 °C, and the fitted ring's band step in fine codes moves with temperature, so the learnt offset is further off at each step. Each boundary is crossed once, so refining a step from the integral after it does not help within one ramp. The offset needs a temperature correction, for example scaling by the fine step measured at the last wake. Attempt 1 of 3. Runs: ``model`` at tt before and after the merge of the reworked logic and oscillator, ramp records.
- **With a shared trim on the in-lock steps the ramp reached 53.6 ps, and about 27 ps of it was the lock point's drift.** Against the fitted tt ring, the step from band 45 to 46 is 98.7 codes at -40 °C and 92.5 codes at 91 °C, while the learnt step, placed by a line from fine 32 to 224, was 101.9. Every in-lock step now sets one trim that all boundaries share, from the whole of its error, where each step used to refine only its own boundary by half. The error is the integral's movement over the 256 cycles after the step less its movement over the next 256, which takes out the ramp's own drift. The first step, at -8 °C, still leaves 46 ps, because the trim starts at zero and the learnt step carries the line's 3 codes as well as the drift since -40 °C. The three later steps leave 18, 28 and 24 ps, the step's drift between crossings. Without the drift taken out they left 13, 20 and 17 ps, because there the ramp's drift happened to shorten steps that were shrinking anyway, but in the logic bench's ``ramp_band_step`` it moved a step that was right by 1.3 codes. Between the steps the phase also moves by -27 ps over the ramp. PHASE_TARGET (109 fine LSB, about 280 ps at tt) is held in fine LSB while the converter's stage grows by 603 ppm a degree, and on the integer channel the residue gives the gain's LMS nothing to track, so the lock point drifts by about 25 ps in time. Placing each step within the half of the bank that holds its landing, from a third count at fine 128, brought the first step to 19 ps and the ramp to 40.1 ps in a scratch run, but the extra counts moved the cold start by 63 cycles, and with the same noise draw the logic bench's ``cold_converter_noise`` table then read 0.375 fine LSB against its 0.25. Six other seeds read 0.125 to 0.25 with both timings, so the case sits at its limit, and the placement was taken out. The row needs the lock point held in time (a converter gain measured in lock, for example one REF-period window now and then with the filter held, or a converter stage that drifts less) and the first step's 3 codes removed. The new logic-bench case ``ramp_three_steps`` has a fine bank that drifts on its own, so that the band step grows by about 2.3 codes across three in-lock steps, and judges the step in use against the plant at the last step's temperature (0.07 codes, where the per-boundary refinement left 2.4). Attempt 2 of 3. Runs: ``model`` at tt at commits 407a413 and 6b52be4 (53.6 ps, no LOL, four band steps), scratch ramp runs with the fits of the CI run, logic bench.
- **Open: with the lock point held in time and the bank's bend taken out of the learnt steps, the ramp reaches 27.3 ps.** Two causes of attempt 2 were removed in the logic. In lock the sequencer now raises MODE for one cycle every 256 REF cycles, so that the converter measures one REF period, and the filter and the learning are held for the cycle that carries that word. The lock detector sees the previous error on the cycle after it. The first such window after LOCK is kept as the reference, and the target in use follows PHASE_TARGET times the window over the reference, in steps of one eighth of a fine LSB with a dead band of one step. The learnt steps are corrected for the bank's bend as a quadratic. The bend comes from the counts at fine 64, 128 and 192 on the channel band, which the search already makes, and its division runs beside the first step count, so the cold start takes exactly as many cycles as before. Against the fitted tt ring at -40 °C the step from band 45 to 46 is now learnt as 99.0 codes, where the line gave 101.9 and the ring needs 98.7. With the target tracking alone the ramp read 49.5 ps, and the lock point between steps stayed within about 5 ps of its place before the ramp, where it had moved by 27 ps. With the bend as well, a scratch ramp with the fits of the tt run (27.9 ps) put the phase 19.9, 16.2, 27.9 and 22.0 ps from its place before the ramp at the four steps (at -8, 20, 52 and 91 °C), where attempt 2 left 46 ps at the first. The worst is the step from band 47 to 48, where the band bank carries into its bit 4. That step shrinks by 4.5 codes from -40 to 52 °C while the step from 46 to 47, whose refinement sets the shared trim, shrinks by 2.7, so it is still about 2 codes long when it is crossed. Restarting the acquisition gear at every in-lock step was also tried and brought the ramp to 14.7 ps at tt, but it was taken out. The gear change with a standing phase error kicks the fine code by about two codes, and in the logic bench's ``ramp_three_steps`` the step transients grew from 4.6 to 5.3 ps to 10.4 to 11.7 ps, against the bench's 10 ps. The row needs each boundary's own drift of its step with temperature, or a gear change that carries the proportional term over into the integral. Both ramp cases of the logic bench now check that the lock point after the ramp is within 2 ps of its place before it (``lock_point_held``). Without the tracking the plant's converter stage, 1,000 ppm a degree, would move it by about 22 ps. The other model rows stay met at every corner, with relock at 2.55, 2.29 and 1.89 µs (tt, ss, ff). Attempt 3 of 3. Runs: ``model`` at tt, ss and ff at commit 048211a (tt 27.3 ps, no LOL, four band steps), ``model`` at tt with the gear restart (14.7 ps) and with the tracking alone (49.5 ps), scratch ramp runs with the fits of the tt run, logic bench.
- **On the converter's composed zones the cold start did not lock within 18,000 cycles at ss and ff.** The model bench now composes the nominal converter's zones at the corner, and the plant reads through them. At ss (105 °C) the composition reads only two of the four fine codes in every stage, so 25 of the 52 zones are never read and the others are up to 13.4 ps wide against a quarter stage of 3.8 ps (INL 1.71 LSB against the best line). This is the defect that the converter bench reports as ``tdc_fl_missing`` at 105 °C. The fill counts a zone only when it and both its neighbours were visited, so it counts none, leaves the table at zero and reads the converter gain as 75.6 fine LSB a UI against a true 48.3. At ff (-40 °C) every zone is read, but in every stage two of the four zones are 0.2 to 0.5 ps wide against a quarter stage of 1.8 ps, under the fill's threshold of 1/256 of its time. The fill then writes 12 of the 52 entries and reads the gain as 73.8 against a true 99.3. At both corners the loop closes with the wrong gain and an uncorrected table, limit-cycles between about +6 and -20 fine LSB, and never asserts LOCK, so every model row there (bandwidth, peaking, spur, relock and loop gain) is unmeasured. At tt every zone is read (0.07 to 8.2 ps wide, INL 0.97 LSB), and every row but the ramp stays met. The fix is in the converter, whose four fine codes must be read with comparable widths at both ends of the range, or in the fill (``rtl/subzone_fill.sv``), which would have to take its gain from all the visited time and leave a zone whose neighbours are never read alone instead of dropping it. Both lie outside the model and are not changed here. Runs: ``model`` at ss at commits cbfab1b and 42aa11a and at ff at commit 42aa11a, and scratch cold starts with each run's fit and zones that saved the records. The fill has since been rewritten (see the note on empty zones under Logic sequences and calibrations), and the cold start on the composed zones locks at tt, ss and ff.
- **On the converter with the matched sampling clock the model's cold start did not lock at tt and ss.** After the converter of commit 22b18a8 was merged, the model bench composed the nominal converter at each corner again. At tt (25 °C) 12 of the 52 zones are never read and the composed INL is 3.04 fine LSB, at ss (105 °C) 29 zones are never read (2.29 LSB), and at ff (-40 °C) every zone is read (0.72 LSB, widest zone 3.26 ps against a 1.83 ps quarter stage). At tt and ss the fill counts too few zones and the cold start does not assert LOCK within 18,000 cycles, so no model row is measured there. At ff the rows are met (bandwidth 5.744 MHz, peaking 0.729 dB, spur -41.9 dBc, relock 1.88 µs, loop gain 1.017, 578 CPU-seconds), where the converter before it gave zones of 0.2 to 0.5 ps there. The real conversions of the converter bench miss fine values in 4 stages at -40 °C and 8 at 105 °C on the same converter, fewer than the composition suggests, and the composition predicts only 5 to 10 of each seed's 20 real readings (see Converter), so part of the unread zones may be the composition's own. The merge also needed the model's flash deck to close the samplers with the ring deck's recorded S and SB edge, as the converter bench does, and the old stretched SBN falls became stretched reopening edges of S and SB (commit 1b80c42). Runs: ``signoff sim signoff/adpll.toml model`` at tt, ss and ff at commit 1b80c42. The fill has since been rewritten (see the note on empty zones under Logic sequences and calibrations), and the cold start on the composed zones locks at tt, ss and ff.
- **The flash deck stopped at ff with "timestep too small".** In the model's composition at ff the step collapsed at ``xbias.vref`` at 23.82 ns, just after SBN fell at the end of the first sampler close. It did so with ``minbreak=1p``, with Gear integration (at 13.4 ns) and without KLU. With SBN's falls stretched from 20 to 100 ps on the sparse solver the deck ran through. Every level and held value is read before those falls, so the model bench now stretches them. Runs: ``model`` at ff at commit cbfab1b, scratch copies of its ``tdc_flash`` deck.
- **At ss the worst spur was -22.7 dBc at 61 kHz on 22 + 2^-12.** The converter's stage is 15.0 ps at ss, so half its ring period (13 stages, 195 ps) is longer than the oscillator's period at 5.5 GHz (182 ps). The fill sweeps FB across one oscillator period, so three or four of the 52 zones are never visited, their entries are left wrong, and the fill's converter gain reads 7.6% high (52.1 against 48.4 fine LSB a UI). The table that the fill leaves has an rms of 1.05 fine LSB (4.0 ps) on a converter whose zones are all equal, and it puts a tone at the fractional frequency. At tt the half ring period (135 ps) is shorter than the oscillator period and every zone is visited. Either the converter's stage must stay under 14 ps at ss, as the plan's 10 to 12 ps intends, or the fill must leave unvisited zones alone. Attempt 1 of 3. Runs: ``model`` at ss before and after the converter's rework (15.4 and 15.0 ps stages, -19.5 and -22.7 dBc), fill records of the relock run.
- **The fill now uses only the zones that it crosses whole, and the worst spur at ss is -39.6 dBc.** A zone counts when it and both its neighbours were visited for more than 1/256 of the fill's total time. Entries and gain come from the counted zones alone (the gain is their number times four sweeps over their time), and the other zones keep their entries. At ss 48 zones are visited and 46 count, the two at the ends of the sweep being crossed only in part. The fill's gain is 48.34 against 48.4 fine LSB a UI, the table's residue 0.20 ps against 5.24 ps, and the converter gain error -0.10%. At tt and ff every zone counts and the fill is as before. The logic bench's new case ``fill_short_period`` (stages of 15 ps against a 182 ps period on the fill channel) read the fill's gain 5.3% high and the table 1.6 fine LSB off before the change, and within 0.01% and 0 after. The planted fault ``fill_phase_sign`` still fails six checks, ``fill_known_widths`` and ``slow_stage`` among them. Attempt 2 of 3, met. Runs: ``model`` at each corner at commits 7ac3bc6 and 6b52be4 (ss -39.6 dBc on 22 + 2^-10 at 11.7 MHz), logic bench with and without the fault.
- **At ff the wake from -40 °C to 20 °C relocked in 4.4 µs.** The ring wakes 7.3% below the channel, and at ff a band step is only 1.4 to 1.6%. With the first oscillator the wake's band correction moved two bands, the fine code railed and the loop did not lock within 10 µs. With the reworked oscillator it moves three bands to band 29, where 5.5 GHz needs fine 255, so the loop closes at the bank's end, pulls the phase in over about 800 cycles with the fine code railed, and locks only after an in-lock band step. The wake back from 20 °C to -40 °C relocks in 2.8 µs. The wake's band correction must leave the fine code inside the bank, with room for the loop to pull in. Attempt 1 of 3. Runs: ``model`` at ff before and after the oscillator's rework, relock records from cycle 18,500.
- **The wake's correction was cut at 256 fine codes and three band steps.** At ff the ring woke about 290 codes below the channel, so the fine target was clamped to 256 codes above the held 157, and three steps of about 64 codes left it at 218 on band 29, which needs 254. The correction now reaches 1,024 codes and seven steps. With that alone the loop closed inside the bank, but the wake back to -40 °C took 3.02 µs, because over three bands the channel band's fine step placed the code 34 codes low and the integral had to carry them at the slow pole. A wake or retune therefore takes the band that puts the fine code within half a step of 128, in one direction only. A second count at the new codes after two band steps or more was also tried and dropped, because it added about 150 cycles and a count with the ring 1% fast read the frequency 2% off. Relock is now 2.20 and 2.15 µs at ff, 2.91 and 2.19 µs at tt and 2.22 and 2.12 µs at ss (away, back). The tt figure has 0.09 µs to spare. At the close the phase error was 11.3 and 7.9, 5.1 and 12.0, 6.4 and 5.7 UI (tt, ss, ff, away and back), so the ff figure was made with a smaller pull-in than the earlier 11 UI. At tt a pull-in of 11.3 UI took 2.91 µs. In the logic bench the new case ``wake_four_bands`` (a ring 9% slow after the wake, about 550 codes away) relocks in 627 cycles where it did not relock before, and ``wake_10ui`` starts its FB at 450 ps so that it still closes about 12 UI off. Attempt 2 of 3, met. Runs: ``model`` at each corner at commits 7ac3bc6 and 6b52be4, scratch relock runs with the fits of the CI run, logic bench.
- **At ss the model's check train stopped on its last window.** With conversions 1.6 ns apart the samplers never closed on a 422.8 ps window, and with 2.2 ns the last reading repeated the one before (94 at 390.8 and 404.8 ps), because at ss the outputs latch 1.156 ns after FB and the train read them at 1.15 ns. The model's trains at ss now run 2.2 ns apart, and every train ends 2 ns after its last FB. With that, and the composition from real conversions, ``model.composition_misses`` reads 0 at tt, ss and ff (largest edge offset 1.3 ps at ss) and ``model.empty_zones`` 0. Runs: ``model`` at ss on the converter of commit 07c0a00, and at tt, ss and ff on a scratch merge of the converter of commit 3745d55 with the model bench of commit ff12e9b and the 2 ns tail.
- **At ss with the wire load doubled the model's composition read about 30 codes low and left every zone empty.** The
  reset ends 1.85 ns after FB there, so in trains 2.2 ns apart a window after one of about 400 ps opened about 100 ps
  late. Trains now fail where a clock comes before the reset of the conversion before has ended, trains at ss run
  2.6 ns apart, and the zones leave out the ring's first-stage codes, which it reads wide as it starts from rest. Runs:
  ``model`` at ss with ``--at wire=2``, commits 751c1b9 (stage 6.42 ps, 20 misses) and f3d6b7f (13.09 ps, none).
- **Relock over the wake phase reached 3.04 µs, where one phase gave 2.68 µs.** The bench placed the first FB edge at
  2,250 ps only, and the pull-in of the closing phase sets most of the relock. The relock run now sweeps sixteen phases,
  and the faster check brings the worst of 288 scratch wakes to 2.67 µs. Runs: scratch sweeps with the model fits of
  commit 78e42cf on its logic and on that of commit 0e4ec8a, ``model`` at each corner at both commits.
- **With every conversion's reset checked, the check at ss still reads two windows one LSB low (attempt 2 of 3 on
  ``model_composition_misses``).** Trains at ss now run 2.6 ns apart and fail where a window is clocked before the
  reset of the one before has ended. At wire 1 none was, and 140 and 154 ps still read one LSB under the composition,
  so the misses are not late windows. They are the first two windows after the idle run, whose restart also sets
  ``tdc_history``. Run: ``model`` at ss, commits 073c416 and f3d6b7f.
