Loop logic registers
====================

The loop logic ``adpll_ctrl`` runs on REF. Its configuration sits behind a synchronous register port with an 8-bit address, 16-bit write data and a write strobe that is sampled on the rising edge of REF. Read data is combinational from the address. Every register is reset asynchronously by RST_N, and the reset is released on the second rising REF edge after RST_N goes high.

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
     - 7
     - bit field, below
     - 0x39
     - Loop close, LMS freezes and block enables
   * - BAND
     - 0x01
     - 6
     - unsigned
     - 32
     - Band code, passed to BAND[5:0]
   * - FINE
     - 0x02
     - 8
     - unsigned
     - 128
     - Fine preset, the fine code while the loop is open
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
     - Converter gain in fine LSB per oscillator period (65.0)
   * - NORM
     - 0x07
     - 16
     - unsigned, 10 fraction bits
     - 5251
     - fref / (fine step × converter gain) in fine codes per fine LSB (5.128)
   * - PHASE_TARGET
     - 0x08
     - 15
     - unsigned, 3 fraction bits
     - 872
     - Lock offset of FB after REF in fine LSB (109.0)
   * - STATUS
     - 0x09
     - 2
     - read only
     - 0
     - Bit 0 acquisition gear, bit 1 readings sweeping the zones
   * - GAIN_LEARNT
     - 0x0a
     - 16
     - read only, 8 fraction bits
     - 16640
     - Converter gain after the LMS refinement
   * - TABLE0 to TABLE51
     - 0x40 to 0x73
     - 8
     - signed, 3 fraction bits
     - 0
     - Sub-zone entries in 1/8 fine LSB. A read returns the learnt entry.

.. list-table:: CTRL bits
   :header-rows: 1
   :widths: 10 25 10 55

   * - Bit
     - Name
     - Reset
     - Use
   * - 0
     - CLOSE
     - 1
     - Loop closed. Setting it starts 32 cycles of the acquisition gear.
   * - 1
     - GAIN_FREEZE
     - 0
     - Holds the converter gain, for example while the table fill runs
   * - 2
     - TABLE_FREEZE
     - 0
     - Holds the sub-zone table
   * - 3
     - BIAS_EN
     - 1
     - BIAS_EN output
   * - 4
     - DCO_EN
     - 1
     - DCO_EN output
   * - 5
     - TDC_EN
     - 1
     - TDC_EN output
   * - 6
     - TDC_MODE
     - 0
     - TDC_MODE output. The loop is held open while it is set.

The reset values describe a chip that comes out of reset locked on N = 22.2 in the nominal gear, because the preset lock run starts there. While the loop is open (CLOSE low or TDC_MODE high) the fine code follows FINE and the integral is cleared. Writing TDC_GAIN also reloads the learnt gain. A write to a TABLE register replaces the learnt entry.

The sub-zone table must be written with entries that sum to zero. Its background LMS moves each entry in steps of 1/128 fine LSB and makes the opposite step on the entry at a rotating pointer, so the sum never changes and only the mean is pinned. The LMS learns only in the 64-cycle window after one whose readings visited at least 16 of the 52 zones, which keeps it frozen on integer and slow near-integer channels.

Loop timing
-----------

The loop has two cycles of latency. The converter word of the window paired with REF edge n is registered on edge n+1, decoded, corrected and filtered in the following cycle, and the fine code it sets leaves its register on edge n+2. The converter outputs settle at most about 2.7 ns after edge n and are held until the next conversion, so the word register has about 1.3 ns of setup margin and the logic path from the word register to the fine register has a whole REF cycle. A one-cycle path from the converter pins to the fine register would need about 3.5 ns at the slow Liberty corner. The first edge after reset only loads the word, and the filter first acts on the second.

P is launched on the falling edge of REF. The modulus computed at rising edge m is loaded by FB one cycle later and first moves the FB edge paired with edge m+2. The MASH residue, the running sum of modulus minus N.f in UI with 20 fraction bits, is therefore delayed by two cycles. The sum up to edge n-2 is presented from edge n, and it is registered on edge n+1 together with the converter word of window n.

The filter works on the phase error e in fine LSB (corrected reading minus PHASE_TARGET) and m = e × NORM. The fine code is FINE + Kp·m + integral, and the integral steps by Ki·m and is clamped so that FINE plus integral stays within 0 to 255.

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
     - For 32 cycles from the cycle that closes the loop

Co-simulation in ngspice
------------------------

The bench-only wrapper ``rtl/cosim/adpll_cosim.sv`` runs the logic inside ngspice 45 through d_cosim with Icarus. It is compiled from the repository root with::

    iverilog -g2012 -s adpll_cosim -o build/rtl/adpll_cosim.vvp rtl/cosim/adpll_cosim.sv rtl/tdc_decode.sv rtl/subzone_table.sv rtl/qe_cancel.sv rtl/mash11.sv rtl/pi_filter.sv rtl/regs.sv rtl/adpll_ctrl.sv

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
   * - dout[5:0], dout[13:6]
     - BAND[5:0], FINE[7:0]
   * - dout[17:14]
     - P[3:0]
   * - dout[18] to dout[21]
     - TDC_EN, TDC_MODE, DCO_EN, BIAS_EN
   * - dout[37:22]
     - Phase error entering the filter, two's complement in fine LSB, for observation only

The wrapper reads ``presets.txt`` from the working folder of ngspice when the simulation starts. Each line is a register name and a decimal value, with N_FRAC given whole (20 bits) and the table as TABLE0 to TABLE51. INTEGRAL presets the filter's integral, a signed value in 2^-24 fine code (a quarter code is 4194304), so that a run can start with the integral's fraction already in place. ``adpll.presets.write_presets`` writes this file from the loop presets in physical units. The values become the register reset values, and a clock pulse under reset loads them at 2 ps, so the outputs carry the presets for the whole reset. A missing or unreadable file stops the logic with a ``FATAL`` line in the ngspice log while ngspice itself still exits with 0, so a bench must look for that line.

We met four properties of d_cosim with Icarus that a bench deck has to respect:

- The first node of an XSPICE list drives the most significant bit, so the lists run from din[24] down to din[0] and from dout[37] down to dout[0].
- The Icarus shim passes at most 32 bits a port. A wider port gives wrong bits or hangs ngspice, so the output is declared as ``dout_high`` (dout[37:22]) followed by ``dout_low`` (dout[21:0]), which the node list sees as one 38-bit vector.
- An adc_bridge reports an unknown level while its input lies between in_low and in_high, and 0 to X is already a rising edge in Verilog. The wrapper takes REF and RST_N as high only when they are known to be high, so each REF edge clocks the logic once.
- d_cosim, adc_bridge and dac_bridge each default to 1 ns of delay, and every bridge in a loop deck sets 1 ps.

``benches/decks/cosim_smoke.sp`` is a working example. It drives REF at 250 MHz, releases RST_N at 10 ns, ties the converter to CNT = 1 with the other inputs low and prints ``fine_code`` at 40 ns.
