Loop logic
==========

The loop logic ``adpll_ctrl`` runs on REF, with an active-low asynchronous reset that is released on the second rising REF edge after RST_N goes high. FB from the divider is its second clock and only drives the count of FB edges (``fb_counter``). It holds the converter decode, the sub-zone table, the residue cancellation, the MASH, the loop filter, lock detection, the register block and a sequencer that runs the calibrations, standby and wake. With CTRL bit 7 (AUTO) set, which is its reset value, the sequencer drives the block enables, the codes and the loop. With AUTO clear the registers drive them directly, which is how the loop bench presets a closed loop.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Use
   * - REF_CLK, RST_N
     - in
     - Reference clock and asynchronous reset
   * - TDC_SIGN, TDC_OVF, TDC_CNT[4:0], TDC_PH[12:0], TDC_FL[2:0]
     - in
     - Converter word, registered on the REF edge after its conversion
   * - FB
     - in
     - Divider output, whose rising edges the logic counts
   * - STANDBY
     - in
     - Standby request, synchronised to REF
   * - BAND[5:0], FINE[7:0]
     - out
     - Oscillator codes, changed on the rising REF edge
   * - P[3:0]
     - out
     - Divider modulus minus 16, launched on the falling REF edge
   * - BIAS_EN, DCO_EN
     - out
     - Block enables
   * - TDC_EN, TDC_MODE
     - out
     - Converter enable and REF-to-REF mode, launched on the falling REF edge
   * - LOCK, LOL, CAL_FAIL
     - out
     - Lock, latched loss of lock, calibration failure
   * - REG_ADDRESS[7:0], REG_WRITE_DATA[15:0], REG_WRITE, REG_READ_DATA[15:0]
     - in, out
     - Synchronous register port. Read data is combinational from the address
   * - PHASE_ERROR[15:0]
     - out
     - Filter input in fine LSB, for observation

Sequences
---------

Cold start runs after reset and after a START command. The steps are:

- bias for 100 ns, then the oscillator for 100 ns;
- the converter gain from 16 REF-to-REF windows (TDC_MODE high), summed into the gain window;
- band search, the fine step and the band steps (below), with the divider held at modulus 31;
- band and fine preset for the fill channel, then the loop closed at the acquisition gear and left 512 cycles to settle, with the MASH accumulator preset so that its first sweep starts just after that;
- the table fill on that channel (five sweeps of 1,024 cycles and about 1,900 cycles of arithmetic), whose gain replaces the gain window;
- band and fine preset for the target channel, the converter gain and NORM for it, the loop closed at the acquisition gear;
- LOCK, after which the background LMS of the table and the gain run.

The fill channel is N + 2^-10 with N the target's integer part, or 25 + 2^-10 for N = 26. A preset puts the integer part of the fine code in the fine preset and its fraction in the integral. A START written while the band search or the fill runs takes effect when both are idle, because neither can be stopped part way and each takes a new start only when idle.

Standby (STANDBY high while locked) turns off the bias, the oscillator and the converter and holds the band, the fine code, the integral, the gains and the table. When STANDBY falls, the bias and oscillator run for 100 ns, the converter gain is measured again, a frequency check on the held band gives the fine step, the fine correction and any band steps, and the loop closes at the acquisition gear with the correction in the integral. The correction may reach 1,024 fine codes and seven band steps. After a wake or a retune the band is chosen so that the fine code lies within half a band step of 128, which leaves room for the loop to pull in where the fine step extrapolated over several bands is off.

The frequency check makes two counts of 16 cycles on the held band, 32 fine codes below and above the held code (kept 32 codes from the bank's ends). Their mean is the frequency at the held code, and their difference the fine step there. At one temperature the ring's fine step follows f² across bands to about 1% over 20% of frequency (4.76 to 5.80 GHz at ff, 20 °C, oscillator schematic, scratch sweep at commit 78e42cf), so the step is scaled by (N fref / f)² to the channel and replaces FINE_STEP. NORM then follows the fine step at the die's present temperature, where the cold start's step would be about 20% off after a wake from -40 to 105 °C. The fine correction from the held band to the channel divides by the mean of the two steps. The converter gain is divided while the counts run and NORM beside the correction's division, and every division of the check takes 24 quotient bits, so the check with its gains takes about 140 cycles.

A RETUNE command, written after the new N, runs the same frequency check and close on the new channel. It reaches only a channel within the correction's reach given above, 1,024 fine codes and seven band steps from the band in use, and a farther channel needs START. A RETUNE beyond that reach fails: where the steps leave the fine target outside the bank, CAL_FAIL is set with the cause "no band reaches the channel", and where they leave it inside the bank but the loop drives the fine code to an end, the loop stays unlocked without CAL_FAIL, because in-lock band steps begin only after LOCK. Where the new channel lies within 2^-6 of an integer and the table was not sweeping before the retune, the table is filled again before LOCK, because the background LMS would take hundreds of microseconds to follow a temperature change. The refill takes the cold start's path on the fill channel of the new N: 16 new gain windows, a frequency check and preset for the fill channel, the close, the settling time and the fill. A frequency check at the codes that the fill leaves then gives the preset for the target, since the band search's counts are stale after a temperature change. The gain windows are taken again because the fill's gain is checked against them. On other channels the table holds still, and a table that was already sweeping goes on learning. A retune with a refill reached LOCK 6,903 cycles after the command on 22 + 2^-8 and on 22 + 2^-12, and one without a refill 460 cycles after it on 22.5 (logic bench at commit aca4d2f, RTL around the behavioural plant).

In lock, a band step is taken when the fine preset plus the integral reaches 224 or 32. The band moves by one and the integral by the learnt step for that boundary and direction plus a shared trim, in the same cycle. The integral's movement over the 256 cycles after the step, less its movement over the 256 cycles after those, gives the step's error without the drift of a temperature ramp, and the trim is set so that the step just taken would have been exact. The trim is shared by every boundary because the band step in fine codes drifts with temperature (about 6% from -40 to 105 °C at tt) and a ramp crosses each boundary only once. Standby, a retune and START end a refinement under way, because the wake and the close reload the integral that it reads. A step is not issued on the edge that takes standby or a retune, and a step issued on the edge before it moves the band on that edge.

In lock, the converter measures one REF period every 256 REF cycles (the period window), so that the lock point holds in time while the converter's stage drifts with temperature (603 ppm a degree at tt). The window runs as follows, with edge k the rising edge at which the sequencer asks for it:

- TDC_MODE rises on the falling edge after edge k, where the window of edge k has closed;
- edge k+1 opens the window and edge k+2 closes it, and TDC_MODE falls on the falling edge after edge k+2;
- the word registered on edge k+2 is still that of edge k, and the period is registered on edge k+3;
- the filter, the table's LMS and the gain's LMS are held on the cycles after edges k+2 and k+3, and the lock detector sees the error from before the window on both;
- no in-lock band step is issued while the window runs, because the hold would drop its integral offset.

A period word must lie within half a period of the gain window's (GAIN_WINDOW / 16). The first one after LOCK is the reference, and the target in use is PHASE_TARGET times the period over the reference, moved by one eighth of a fine LSB at a time with a dead band of one eighth. A word of 0, a saturated word, or any other word outside that range leaves the target where it is and counts in PERIOD_MISSES, so a period that never comes can be seen. The target in use returns to PHASE_TARGET at standby, retune and START, and PERIOD_MISSES is cleared at START.

Calibration fails (CAL_FAIL set, loop left open) when no band reaches the channel, when the gain window lies outside 1,024 to 2,560 fine LSB a REF period, when a gain window overflows, or when the fill's converter gain differs from the gain window's by more than 5%. CAL_FAIL holds until the next START.

LOCK is set after 64 cycles with the phase error within ±8 fine LSB. LOL is set when LOCK was set and the phase error stayed outside ±64 fine LSB for 8 cycles, and it holds until the next START, RETUNE or wake.

.. list-table:: Sequencer states (STATUS[11:8])
   :header-rows: 1
   :widths: 10 20 70

   * - State
     - Name
     - Meaning
   * - 0
     - MANUAL
     - AUTO clear, registers in charge
   * - 1, 2
     - BIAS, OSC
     - Bias and oscillator start-up, also the wake
   * - 3
     - WINDOW
     - Converter gain windows
   * - 4
     - SEARCH
     - Band search, fine step and band steps
   * - 5, 6
     - PRESET, GAINS
     - Channel preset, converter gain and NORM
   * - 7
     - CLOSE
     - Presets loaded and the loop closed
   * - 8, 9
     - SETTLE, FILL
     - Settling before the fill, and the fill
   * - 10, 11
     - LOCKING, RUN
     - Waiting for LOCK, and locked
   * - 12
     - STANDBY
     - Blocks off, codes held
   * - 14
     - CHECK
     - Frequency check, fine step, converter gain and NORM after a wake, a retune or the fill that follows a retune
   * - 15
     - FAIL
     - Calibration failed, loop open

Calibrations
------------

Every frequency count runs with the divider at modulus 31, so an FB period is at least 3 ns up to 10.3 GHz and at most one FB edge lies within 1 ns of a REF edge. A count runs from the first REF edge whose window holds an FB edge to the first such edge at least 64 cycles later (16 for each count of the frequency check). Whole FB periods come from the FB count and the fraction from the two converter readings. Where the FB edge lies within 1 ns of REF the falling-edge sample of the count is used, and it already counts that edge. Otherwise the rising-edge sample is used, plus one when REF came first (SIGN low).

The FB count (``fb_counter``) holds its 8-bit count of FB rising edges in Gray code. It is clocked by FB and reset asynchronously by the logic's reset. Only one flip-flop changes on each FB edge, and a sample taken as it changes, or a reset released near an FB edge, is off by at most one edge. Both REF edges sample it, and the two samples are handed on with the converter word of the rising edge.

Band search is a binary search over BAND at fine code 128 that keeps a band when its frequency is not above the channel, followed by a choice between that band and the next one up. The fine step comes from counts at fine codes 64 and 192. Then every band from 8 below the chosen one to 8 above is counted at fine codes 32 and 224. The step up from band b at 224 is the number of codes below 224 at which band b+1 meets the same frequency, and the step down from b+1 at 32 likewise. Both are interpolated within the band that is entered, so each step is learnt at the code where it is applied. The interpolation along the line from 32 to 224 reads a step about 3 codes long at tt, because the fine bank bends and the step lands near mid-bank. Each step is therefore corrected as a quadratic, with the bend taken from the counts at fine 64, 128 and 192 on the chosen band.

The converter gain in fine LSB per UI is the gain window over 16 N, and NORM is fref / (fine step × converter gain). Both are recomputed for each channel, and after a wake or retune with the fine step of the frequency check.

The table fill is a code-density measurement with the loop closed. The MASH runs its first stage alone, so FB sweeps once across one oscillator period every 1,024 cycles with an even density, and the code falls along each sweep. Each sweep is cut at the first-stage carry and read in the unwrapped code, so a sweep that crosses the zone boundary is still one run. Each reading advances its sweep by the ramp (gain / 1,024 fine LSB) plus the loop's own phase, which is the fine code's deviation from its mean over the previous sweep divided by NORM. Each advance is shared between the codes of the two readings at its ends. The two codes at the start of a sweep and the three at its end are crossed only in part and are left out. Every other code of the run adds its time to its zone as one visit, and a code that never occurs adds a visit of zero width. After one sweep that sets the mean, four sweeps are accumulated, and each zone's width is its time over its visits, kept to 2^-10 fine LSB. The products and divisions that follow the sweeps, one or two a zone, go through one shared multiplier (14 cycles a product) and one divider, and take about 1,900 cycles.

Where every zone was swept, the entries follow from the widths scaled to 52 fine LSB over their sum, with their mean removed. Where half the converter's ring period is longer than the oscillator period (a stage over 13.98 ps on 22 + 2^-10), the sweep crosses only an arc of zones. The entries on the arc are then scaled from the present gain, which the gain window gave, and the other entries are kept.

The fill's converter gain is the least-squares slope of the code against the loop-corrected time over the four sweeps, each with its own intercept, so a missing or narrow code at either end of a sweep moves it very little. It must agree with the gain from the gain window within 5%, or the fill raises CAL_FAIL (cause bit 6) and the loop opens with its codes held.

Register map
------------

.. list-table::
   :header-rows: 1
   :widths: 16 8 7 22 12 35

   * - Register
     - Address
     - Width
     - Format
     - Reset value
     - Use
   * - CTRL
     - 0x00
     - 8
     - bit field, below
     - 0x80
     - Sequencer, loop close, LMS freezes and block enables
   * - BAND
     - 0x01
     - 6
     - unsigned
     - 32
     - Band code while AUTO is clear
   * - FINE
     - 0x02
     - 8
     - unsigned
     - 128
     - Fine preset while AUTO is clear, the fine code while the loop is open
   * - N_INT
     - 0x03
     - 5
     - unsigned, 17 to 26
     - 22
     - Integer part of N.f
   * - N_FRAC_LO
     - 0x04
     - 16
     - N_FRAC[15:0]
     - 0x3333
     - Fraction of N.f in 2^-20
   * - N_FRAC_HI
     - 0x05
     - 4
     - N_FRAC[19:16]
     - 0x3
     - Together with N_FRAC_LO, 209715 (N = 22.2)
   * - TDC_GAIN
     - 0x06
     - 16
     - unsigned, 8 fraction bits
     - 16640
     - Converter gain in fine LSB per oscillator period (65.0). Writing it reloads the learnt gain
   * - NORM
     - 0x07
     - 16
     - unsigned, 10 fraction bits
     - 5251
     - fref / (fine step × converter gain) in fine codes per fine LSB, while AUTO is clear
   * - PHASE_TARGET
     - 0x08
     - 15
     - unsigned, 3 fraction bits
     - 872
     - Lock offset of FB after REF in fine LSB (109.0). It must exceed the converter gain, so that the fill's sweep stays REF-first
   * - STATUS
     - 0x09
     - 12
     - read only, below
     - 0
     - Gear, sweep, LOCK, LOL, CAL_FAIL and its cause, sequencer state
   * - GAIN_LEARNT
     - 0x0a
     - 16
     - read only, 8 fraction bits
     - 16640
     - Converter gain after the LMS refinement
   * - COMMAND
     - 0x0b
     - 2
     - write only
     - none
     - Bit 0 START (cold start), bit 1 RETUNE (after writing N; reaches only a channel within 1,024 fine codes and seven band steps of the band in use, a farther one needs START)
   * - FINE_STEP
     - 0x0c
     - 16
     - read only, 10 fraction bits
     - 0
     - Frequency of 128 fine codes over fref at the channel, from band search and from each frequency check
   * - GAIN_WINDOW
     - 0x0d
     - 16
     - read only
     - 0
     - 16 REF periods in fine LSB, from the gain windows or the last fill
   * - PERIOD_MISSES
     - 0x0e
     - 8
     - read only, saturating
     - 0
     - Period windows in lock whose word was no period (a 0, a saturated word or out of range)
   * - TABLE0 to TABLE51
     - 0x40 to 0x73
     - 8
     - signed, 3 fraction bits
     - 0
     - Sub-zone entries in 1/8 fine LSB. A read returns the learnt entry

.. list-table:: CTRL bits
   :header-rows: 1
   :widths: 10 25 10 55

   * - Bit
     - Name
     - Reset
     - Use
   * - 0
     - CLOSE
     - 0
     - Loop closed while AUTO is clear. Setting it starts 32 cycles of the acquisition gear
   * - 1
     - GAIN_FREEZE
     - 0
     - Holds the converter gain
   * - 2
     - TABLE_FREEZE
     - 0
     - Holds the sub-zone table
   * - 3 to 5
     - BIAS_EN, DCO_EN, TDC_EN
     - 0
     - Block enables while AUTO is clear
   * - 6
     - TDC_MODE
     - 0
     - TDC_MODE while AUTO is clear. The loop is held open while it is set
   * - 7
     - AUTO
     - 1
     - Sequencer in charge. Setting it from clear starts a cold start

.. list-table:: STATUS bits
   :header-rows: 1
   :widths: 12 88

   * - Bits
     - Use
   * - 0
     - Acquisition gear
   * - 1
     - Readings sweeping the zones, so the table LMS may learn
   * - 2, 3, 4
     - LOCK, LOL, CAL_FAIL
   * - 7:5
     - Failure cause: bit 5 no band reaches the channel (after a RETUNE, also a channel beyond the retune's reach), bit 6 converter gain out of range (the gain window, or the fill's gain against it), bit 7 gain window overflow
   * - 11:8
     - Sequencer state

While the loop is open the fine code follows the fine preset and the integral is cleared. A write to a TABLE register replaces the learnt entry.

The sub-zone table must be written with entries that sum to zero. Its background LMS learns only on a channel within 2^-6 of an integer, but not on the integer itself. There the MASH's first-stage accumulator moves slowly through every phase, so the readings sweep the zones, and each zone's error is measured against the others over the same sweep. On other fractional channels the readings fall in a few clusters of zones (eight clusters of about three zones on N = 25.75), and an entry would take up the loop's own error, so the table holds still there.

The LMS counts the readings of each zone and sums their error signs over a whole sweep of the accumulator, from one carry to the next. Just below an integer the carry is set on every cycle but one, and the sweep runs from one cycle without a carry to the next. After the sweep, each zone whose sum exceeds an eighth of its readings is due one step of 1/128 fine LSB in the sign of its sum. The steps are made in the following cycles, one up and one down together. An up step with no down step left to match it is paired with a down step on a zone read in that sweep, taken in turn from a pointer that runs on from sweep to sweep, and likewise the other way. The sum of the entries therefore never changes, only the mean is pinned, and an entry whose zone is never read is never moved. A zone stops counting after 1,023 readings in a sweep, which only a channel nearer than about 2^-15 to an integer reaches.

Without the dead band, the entries wander along table shapes that the loop nulls before the error is seen (0.41 fine LSB from the INL after 400,000 cycles on 22 + 2^-10 with one slow stage, against 0.21 with it). On a channel 2^-6 from an integer each zone is read only once or twice a sweep, always at the same places within the zone, so the table also takes up the converter's rounding at those places (0.49 fine LSB from the INL after 100,000 cycles with one slow stage).

The sweeping bit of STATUS is set at the first sweep end after the loop closes on such a channel, and cleared when the loop opens or a table entry is written.

Loop timing
-----------

The loop has two cycles of latency. The converter word of the window paired with REF edge n is registered on edge n+1, decoded, corrected and filtered in the following cycle, and the fine code it sets leaves its register on edge n+2. The converter outputs settle at most about 2.7 ns after edge n and are held until the next conversion, so the word register has about 1.3 ns of setup margin and the logic path from the word register to the fine register has a whole REF cycle. A one-cycle path from the converter pins to the fine register would need about 3.5 ns at the slow Liberty corner. The first edge after reset only loads the word, and the filter first acts on the second.

P is launched on the falling edge of REF. The modulus computed at rising edge m is loaded by FB one cycle later and first moves the FB edge paired with edge m+2. The MASH residue, the running sum of modulus minus N.f in UI with 20 fraction bits, is therefore delayed by two cycles. The sum up to edge n-2 is presented from edge n, and it is registered on edge n+1 together with the converter word of window n.

TDC_EN and TDC_MODE are launched on the falling edge of REF as well. A change of TDC_MODE while REF is high with a window open switches the converter's closing clock from FB to REF and closes the window at once, so the converter would read 0. On the falling edge REF and FB are both low in lock (FB is high for one oscillator period about 300 ps after REF), so the closing clock does not move. A MODE-high window opens on one rising edge and closes on the next, and TDC_MODE falls only after an even number of rising edges with it high, or together with TDC_EN. The converter's reset after an ordinary window of 300 ps ends 610 ps before the falling edge at tt -40 °C and 114 ps after it at ss -40 °C (``tdc_gain.mode_rise_margin_ps``, schematic, ``signoff sim signoff/adpll.toml tdc_gain`` at commit 63a67bf). At ss -40 °C TDC_MODE therefore rises while the converter's edge flops are still held in reset, with REF and FB low, which moves neither of its clocks. At the end of the gain windows FB runs free, and where FB is high on the falling edge that lowers TDC_MODE (about one edge in twenty) the converter opens an FB-first window there. Its word reaches the logic before the band search's first count, which waits four cycles after each code change.

After reset FB keeps N_INT for the two windows that follow the first one the filter reads, so those windows come f and 2f of a period early. The residue pipeline resets to 0 and -f, and the MASH's first accumulator starts from 2f, with a whole period owed (f of one half or more) added to the first modulus. The residue then counts the moduli that FB really divides by from the first reading on, and the later carries bring FB back to the fractional clock.

The filter works on the phase error e in fine LSB (corrected reading minus PHASE_TARGET) and m = e × NORM. The fine code is the fine preset + Kp·m + integral, and the integral steps by Ki·m and is clamped so that the preset plus the integral stays within 0 to 255.

.. list-table::
   :header-rows: 1

   * - Gear
     - Kp
     - Ki
     - When
   * - Nominal
     - 3/32
     - 2^-10
     - After reset and 32 cycles after a close
   * - Acquisition
     - 3/16
     - 2^-8
     - For 32 cycles from the cycle that closes the loop, so after every close by the sequencer

Co-simulation in ngspice
------------------------

The bench-only wrapper ``rtl/cosim/adpll_cosim.sv`` runs the logic inside ngspice 45 through d_cosim with Icarus. It is compiled from the repository root with::

    iverilog -g2012 -s adpll_cosim -o build/rtl/adpll_cosim.vvp rtl/cosim/adpll_cosim.sv rtl/*.sv

The model card names the compiled file relative to the working folder of ngspice and sets the output delay, which otherwise is 1 ns::

    .model logic d_cosim simulation="ivlng" sim_args=["adpll_cosim.vvp"] delay=1p

.. list-table::
   :header-rows: 1

   * - Vector bits
     - Signal
   * - din[0], din[1]
     - REF, RST_N
   * - din[2], din[3]
     - SIGN, OVF
   * - din[8:4]
     - CNT[4:0]
   * - din[21:9]
     - PH[12:0]
   * - din[24:22]
     - FL[2:0]
   * - din[25]
     - FB
   * - dout[5:0], dout[13:6]
     - BAND[5:0], FINE[7:0]
   * - dout[17:14]
     - P[3:0]
   * - dout[18] to dout[21]
     - TDC_EN, TDC_MODE, DCO_EN, BIAS_EN
   * - dout[37:22]
     - Phase error entering the filter, two's complement in fine LSB, for observation only

The wrapper reads ``presets.txt`` from the working folder of ngspice when the simulation starts. Each line is a register name and a decimal value, with N_FRAC given whole (20 bits) and the table as TABLE0 to TABLE51. INTEGRAL presets the filter's integral, a signed value in 2^-24 fine code (a quarter code is 4194304), so that a run can start with the integral's fraction already in place. With CTRL bit 7 set, LOCK 1 starts the sequencer locked in RUN on the preset BAND, FINE and NORM, TRACK_COUNT sets how many of the 256 cycles before its next period window have passed, and GAIN_WINDOW presets that register, against which the period word is checked. ``adpll.presets.write_presets`` writes this file from the loop presets in physical units. The values become the register reset values, and a clock pulse under reset loads them at 2 ps, so the outputs carry the presets for the whole reset. A missing or unreadable file stops the logic with a ``FATAL`` line in the ngspice log while ngspice itself still exits with 0, so a bench must look for that line.

We met four properties of d_cosim with Icarus that a bench deck has to respect:

- The first node of an XSPICE list drives the most significant bit, so the lists run from din[25] down to din[0] and from dout[37] down to dout[0].
- The Icarus shim passes at most 32 bits a port. A wider port gives wrong bits or hangs ngspice, so the output is declared as ``dout_high`` (dout[37:22]) followed by ``dout_low`` (dout[21:0]), which the node list sees as one 38-bit vector.
- An adc_bridge reports an unknown level while its input lies between in_low and in_high, and 0 to X is already a rising edge in Verilog. The wrapper takes REF, FB and RST_N as high only when they are known to be high, so each edge clocks the logic once.
- d_cosim, adc_bridge and dac_bridge each default to 1 ns of delay, and every bridge in a loop deck sets 1 ps.

The wrapper ties STANDBY low and leaves LOCK, LOL and CAL_FAIL open. A preset CTRL without bit 7 (0x39 from ``adpll.presets``) keeps the sequencer out of the loop, so the loop runs closed in the nominal gear from the second REF edge after reset. CTRL 0x80 with LOCK 1 (``write_presets`` with ``start_locked``) runs the same loop under the sequencer, with its period windows.

``benches/decks/cosim_smoke.sp`` is a working example. It drives REF at 250 MHz, releases RST_N at 10 ns, ties the converter to CNT = 1 with the other inputs and FB low and prints ``fine_code`` at 40 ns.
