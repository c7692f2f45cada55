Design failures
===============

Each note gives the symptom, its cause, the fix and the run that showed it. Runs named ``dco_freq``, ``tdc_window`` and ``mmd_count`` are the block decks in ``benches/decks/`` at tt unless a corner is named. Runs named ``loop`` are the loop bench.

Oscillator, bias and buffer
---------------------------

- **Ring did not oscillate.** In the first ring the cross-coupled latch of each stage was as strong as its main inverter, so every stage latched. The latch was halved. Run: first ring deck at tt.
- **Bands missed at ss -40 °C and ff 105 °C.** The first bias (a PMOS diode on an NMOS diode, VBP near 0.3 V) starved the ring hardest where it was already slowest, because VBP rose when cold. The top band reached only 5.44 GHz at ss -40 °C and the bottom band 4.50 GHz at ff 105 °C. Run: ``dco_freq`` at ss -40 °C and ff 105 °C.
- **Bands missed at ss 105 °C and ff -40 °C.** The second bias (a PMOS diode on a triode NMOS, VBP near 0.1 V) fixed the process direction, but the barely starved ring then ran about 20% faster at -40 °C than at 105 °C, and the ideal capacitors follow the 10% spread. The top band reached 5.51 GHz at ss 105 °C and the bottom band 4.98 GHz at ff -40 °C. The bias now has an NMOS diode in series with a narrow enable switch, so VBP rises when cold, and the band bank is wider. Run: ``dco_freq`` at ss and ff.
- **The frequency deck failed at ss on band 0.** The ring runs at 1.65 GHz there, and 20 cycles did not fit in a 13 ns run. The deck now stops at 16 ns by default. Run: ``dco_freq`` at ss, BAND 0, FINE 0.
- **The band step and tuning range differ from the plan.** Every design point tried spread about ±35% over the corners, so the ring covers 2.6 to 10.3 GHz at tt with a band step near 2.4% at 5.5 GHz, and the fine bank spans about 1.7 band steps with an LSB of 0.89 MHz. The plan's 1.5% band step and 3-step fine range are not met. These figures, and the corner figures above, were taken before the bias had settled (see the loop notes below) and must be measured again by the bands bench. Run: ``dco_freq`` at tt, BAND 44 to 46.

Divider
-------

- **Operating point failed with "timestep too small".** The chain has no reset, so its dynamic nodes and flip-flops have no unique DC solution. The transient starts from 0 V with ``uic``, and the first FB period is not judged. Run: first ``mmd_count`` at tt, P = 6.
- **Every modulus came out as 31 and FBCNT never moved.** The first P register and counter used ratioed latches with always-on keepers of 40 nm length, which still carry 68 to 81% of the current of a 20 nm device, so the keeper beat the clocked stack and the latch never wrote. Static master-slave flip-flops with clocked feedback replaced them. Run: second ``mmd_count`` at tt, P = 6.
- **The deck stopped at 7.7 ns at 10 GHz and ngspice exited 0.** The time step collided with the corners of the CLKIN pulse. ``minbreak`` is set, and the deck exits 1 when the run stops short. Run: ``mmd_count`` at 10 GHz.
- **The divider took 341 devices.** The P register (64) and the Gray counter (128) were static master-slave stages, which was 43% of the 800 devices planned for the whole loop. The P register is now four static latches that are open while FB is high (32 devices), since P is held for 2 ns either side of that pulse and no cell reads PQ during it. The divider has 309 devices. With a sequence that visits every P from 0 to 15 after a large jump, ``mmd_count`` at 7 GHz, ss and -40 °C counted 20 FB periods with all 16 moduli seen, no count error and no Gray error. Runs: device count of ``spice/mmd.sp``, ``mmd_count`` at ss -40 °C and 7 GHz before and after the change.
- **Open: the Gray counter takes 128 of the divider's 309 devices.** Its eight stages are static master-slave toggles, because the upper stages hold their state for up to 512 ns and a dynamic stage would leak. A counter of seven bits would still cover band search (at most 90 FB cycles in 64 reference cycles), but FBCNT[7:0] is the logic's interface, so it stays. Run: device count of ``spice/mmd.sp``.

Converter
---------

- **Ring nodes swung only 0.22 to 0.7 V.** The hold node ``H`` and the head node ``h`` were one net, because SPICE ignores case. Renamed. Run: first ring deck.
- **Operating point failed at VBP with "timestep too small".** The latches and the ring have no unique DC state. The deck starts with ``uic`` and holds EN low for 0.2 ns. Run: ``tdc_window``.
- **Held node drifted from 0.13 to 0.34 V after the window closed.** A 0.5 fF hold capacitor shared charge with a selector bus of about 1.7 fF. Hold is now 4 fF with a stronger ring, and the bus is parked at the digitizer threshold while tracking. Run: ``tdc_window``, 300 ps.
- **A 550 ps window read 290 ps.** A keeper on the digitizer of node 12 added enough hysteresis that the counter missed a period. The keeper was removed, and the counter and PH12 share one digitizer. Run: ``tdc_window``, 400 and 550 ps.
- **FB-first windows showed node 0 flipped while node 12 had not risen.** The NAND stage reacts before node 12's digitizer switches. The decode reads this state as position 25 with fine 3. Run: ``tdc_window``, -300 ps.
- **Outputs came 1.45 ns after the window closed.** The readout timer capacitor was 25 fF. At 12 fF the outputs are latched 0.70 ns after the close. Run: ``tdc_window``, 300 ps.
- **Open: the fine bits read FL = 001 in every conversion.** The samplers share the 1/2 threshold with the middle comparator, so at most one comparator level can change within a stage, and charge sharing with the parked bus holds a rising node above 1/4 for most of the stage. The converter resolves one stage (10.4 ps), not a quarter stage. The fine node must be sampled about half a stage after PH, or each node needs its own comparators. Run: ``tdc_window``, 300 to 312 ps in 3 ps steps.
- **Open: FB-first windows read about 30 ps short.** FB passes the MODE multiplexer and REF does not. A matching multiplexer on REF would fix it. In lock the windows are REF-first. Run: ``tdc_window``, -300 ps.
- **In lock the loop settled about 6 fine codes (5.5 MHz) below the fine preset that its probe measured open-loop, and held about -15 to -22 fine LSB of phase error.** Closed by the loop notes below. The probe and the loop both started from ``uic``, whose first step kicks the bias filters for about 30 ns, and the probe read the frequency while VBP was still recovering. Run: ``loop`` at tt in CI.
- **Open: in the loop, about one reading in seven jumps by 50 to 65 fine LSB and returns the next cycle.** That is about half a ring period (52 LSB). In lock the windows run about 120 to 480 ps and cross the counter's increment at one ring period (270 ps), so the count and the sampled phase probably disagree there. Each jump kicks the fine code by about 20 codes for one cycle. Run: ``loop`` at tt in CI.
- **Open: MODE high sets OVF wrongly.** A dynamic node in the sixth counter stage leaks over the 6 ns since its reset. Holding the reset while idle, or a keeper on each counter stage, would fix it. Run: ``tdc_window`` with MODE high.

Logic and its entry into ngspice
--------------------------------

- **ngspice hung at full CPU with a 38-bit output port.** The Icarus shim of d_cosim carries 32 bits a port. The wrapper declares two output ports. Run: cosim probe decks.
- **Bits came out reversed.** The shim maps the first node of an XSPICE list to the top bit of the port, so every list runs from the top bit down. Run: ``cosim_smoke``.
- **Each REF edge clocked the logic twice.** An adc_bridge reports an unknown level between its thresholds, and both 0 to X and X to 1 are Verilog rising edges. REF and RST_N count as high only when known to be 1. Run: ``cosim_smoke``.
- **A missing presets file printed FATAL and ngspice still exited 0.** The loop bench reads its logs for errors. Run: ``cosim_smoke`` without ``presets.txt``.

Logic sequences and calibrations
--------------------------------

- **The first fill wrote every table entry at -127.** The sum of the prefix sums of the zone widths (about 2.3e10 in 2^-22 fine LSB) overflowed its 34-bit register. It is 40 bits wide now. Run: harness cold start on N = 22.2 with the behavioural plant.
- **The fill misplaced zone edges by up to 0.23 fine LSB on a converter with zones spread by ±30%.** In lock the fine code dithers by one code, which moves the reading back and forth by about a quarter of a fine LSB each cycle. Booking each step of the sweep to the zone of the later reading moved time from one zone to its neighbour on every swing across their edge. Each step is now shared between the zones of the readings at both its ends, and the table error fell from 0.43 to 0.10 fine LSB. Run: logic bench, case ``fill_known_widths``.
- **After the fill the background LMS moved entries of a perfect converter by up to ±0.35 fine LSB on N = 17.78.** On the noiseless plant the quantization error of a fractional channel repeats with the modulator's pattern, and the sign-sign LMS learns it. The bench judges the table as the fill left it and the lock by its phase error. Run: logic bench, case ``search_ss``.
- **The first in-lock band step moved the phase by 73 ps.** The band moved on the edge where the step was issued, but the filter adds the step's fine offset one edge later, so the ring ran one band step fast for a whole cycle. The band now moves on the edge where the fine offset lands, and the integral that refines the step is read one edge after that. The transient fell to 6.6 ps and the refined step came within 0.1 code of the plant's. Run: harness, N = 22.2 with a ramp from 25 to 105 C over 100 us.
- **The reset test found 49 unknown output bits before the first REF edge.** The testbench held RST_N low from time zero, and with no falling edge no asynchronous reset ran in simulation. RST_N now starts unknown and is driven low, as at power-up. Run: ``reset``.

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
- **Open: the modulator reaches FB two cycles after the first reading.** After a planned +30.8 ps on the first reading, the next two read +5 ps and -36 ps. While reset is held FB divides by 22. The first modulus is computed on the first REF rise after reset, loaded by FB a cycle later and moves FB from the cycle after that, so the FB edges of the first three windows come from N = 22 while the logic's residue for them is zero, and each costs 36 ps against the fractional clock. The loop therefore sees +30 ps and then a step to about -42 ps. The model's response starts from the preset error with the modulator running, so ``loop.step_error_pct`` compares unlike starts. The filter should hold for two more cycles after reset, until the first modulus reaches FB, or the model should start with two cycles at the held modulus. Run: scratch ``loop`` at tt, 8 cycles.
- **The loop stopped at 36.58 ns with "timestep too small".** In the first tt run on the repaired converter and the new oscillator, ngspice cut the step to 4e-24 s on the fifth REF rise after the restart and exited 0, and the bench stopped on the line in its log. The log names no node. A rerun that saved every node shows nothing leaving the rails by more than 18 mV at the stop, and the fastest nodes are the REF buffer's output rising and the divider's retiming node (``xmmd.xs.y``) falling, both at about 0.13 V a ps within 5 ps of each other, while the converter's window opens on the same edge. It is the first window of the run with FB 185 ps after REF, so the converter's regenerated node 12 or its arbiter may also be switching there. The same symptom in the model's sweep deck was cleared by ``minbreak=10f``, but a rerun with it stopped at the same time and step, so the loop deck does not set it. A run with Gear integration in both the loop and the oscillator's deck passed that edge, but held in reset its ring ran 6.1 fine codes above what the deck gave at the same codes, because Gear's damping of the ring depends on the step and the loop's steps are shorter, so Gear does not serve the presets. Runs: ``loop`` at tt, first run on the repaired converter, its rerun with ``minbreak=10f`` and a scratch rerun that saved every node to 36.58 ns, and a scratch ``loop`` at tt with Gear (BAND 48, FINE 77.2).
- **Open: the loop bench takes far more than the 40 CPU-minutes planned at tt.** The loop has 1,078 FinFETs in its blocks (converter 634, divider 309, oscillator 102, buffer 21, bias 12) and 100 in kit cells. A 4 ns profile of the held loop took 5,187 Newton iterations (about 4.5 a time point at the 3.5 ps largest step) at 15.3 ms each, 89% of it in matrix load, which is 21 CPU-seconds a ns. After release, when the fine bank's bits switch every cycle, the run took about 30 CPU-seconds a ns, so the 197 ns transient alone takes 90 to 100 CPU-minutes, and the bench sets CI's wall time. The bench lost its probes (about 55 ns of transient), its hold is 11.5 ns, the divider lost 32 devices, and the logic's 29 input cells became their 0.28 fF pin capacitance (58 FinFETs), but the converter's repair added 179 FinFETs and about 45% to the time per iteration. A leaner converter, or the two-run form at tt as well (which V3 of the design review rejected to keep ``lock_typical`` on transistors), would be needed to reach 40 minutes. Runs: 4 ns ``loop`` profiles with ``acct`` before and after the converter's repair, ``loop`` at tt.
- **Open (ss): about one reading in four saturates (700 to 1,800 fine LSB) and throws the fine code to 255 for one cycle.** The ss presets needed FINE 245 of 255, and the converter's stage is 15.4 ps there. The loop still met 5.16 ps, with no count error. The transistor loop no longer runs at ss (see the CPU note below), so ``loop.saturated_readings`` is measured at tt alone. Runs: ``loop`` at ss, scratch and in CI.
- **Open: the loop at ff stops within 4 ns with "timestep too small".** ngspice reports a singular matrix at a thermal node of the first divider cell and at a node of a kit buffer's parasitic network, at -40 °C. Gear integration or a charge tolerance 100 times tighter passes, the latter at five times the CPU time. The ff corner is not closed, and the transistor loop no longer runs there. Run: ``loop`` probe at ff, 6 ns variants.

Model
-----

Runs named ``model`` are the model bench (``benches/model.py``) under ``signoff sim`` at the corner named.

- **The sweep deck stopped with "timestep too small" where several fine bits changed at once.** The code sources stepped in 15 ps, and the ideal edges on the banks' large varactor and switch gates collapsed the time step. The edges now take 100 ps, well inside the 0.4 ns skipped after each code change. Later the coarse sweep stopped the same way at every corner, at the breakpoint where BAND4 and BAND5 swap, and ``minbreak=10f`` (as in ``mmd_count.sp``) cleared it. Runs: ``model`` at tt, ``dco_detail`` at the step from fine 112 to 127, and ``dco_coarse`` at 7.4 ns at tt, ss and ff.
- **The same code read 2.6 MHz apart at the start and at the end of one sweep.** The ring's start-up kick moved VBP, and its 1 pF node took about 7 ns to settle, so the first segment still drifted by about 1 MHz a ns. Every sweep held its first code for 8 ns before it measured. With the wider VBP branch the drift is within 0.2 MHz after 6 ns, which the sweeps now wait. Runs: 30 ns and 12 ns scratch decks at BAND 44, FINE 128, before and after the bias change.
- **The temperature fit missed the fine codes at the other temperatures by 4.6 MHz.** The fine increment was scaled with the ring's own temperature factor, but the varactors of the fine bank move with temperature on their own. The fine increment now has its own factor, fitted from fine codes 64 and 192 at each temperature, and the bank's ends (0 and 255) are kept out of the fit as its check. Run: ``model`` at tt.
- **The sweep failed at ss with "segment 0 has 2 rising edges".** Band 8 runs near 1.7 GHz at ss, so a 1 ns segment held one period. The coarse bands are now 16, 32, 48 and 63, and a segment needs two edges. Run: ``model`` at ss.
- **Open: at ff the loop gain after calibration is 0.88.** The band search reads the fine step from codes 64 and 192, and at ff the loop runs at code 139 where the step is 12% smaller, because the fine bank's varactors are not linear in code. The bandwidth is still 4.8 MHz, but the plan allows the fine step 5% of the ±10% loop gain error. Run: ``model`` at ff.
- **Open: the temperature fit misses the bank's ends by up to 12 MHz at ss.** The fine increment's temperature factor comes from codes 64 and 192 only. Relock and the ramp use codes near the middle of the bank, where the fit is exact at its points. Run: ``model`` at ss.
- **Open: the temperature ramp loses lock at -24 °C at tt.** The fitted ring at tt drifts by about 6.5 MHz a degree (0.12% a degree, four times the analytic curve that the logic was first tried on), so the fine code reaches the top of the bank about 16 °C into the ramp. At that in-lock band step the band moved from 41 to 42 one cycle before the fine code took the learnt offset, and with the integral still at its clamp a second step to 43 followed in the next cycle. From then on the band cycles through 41, 42 and 43, LOL is raised and the phase runs away. The band step needs a hold-off of at least the loop's latency, with the band and the fine offset applied on the same edge. Run: ``model`` at tt, ramp records from cycle 46,712.
