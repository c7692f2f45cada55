dco stage device noise at one bias point of the cycle
.include header.sp
.include cells.sp

.param band_code=44 fine_code=128 temp_c=25
.param v_inp=0.35 v_inn=0.35 v_outp=0.35 v_outn=0.35 v_top=0.6 v_bot=0.05
.temp {temp_c}

* The ring is opened at the last stage: its inputs, heads and outputs are held at the
* transient's values of one instant, and the sense sources read the noise current that
* the stage and its banks put into each output. H sources are noiseless.
VDD VDD 0 {vdd}
VINP INP 0 {v_inp}
VINN INN 0 {v_inn}
VTOP TOP 0 {v_top}
VBOT BOT 0 {v_bot}
VHOLDP HOLDP 0 dc {v_outp} ac 1
VHOLDN HOLDN 0 {v_outn}
VSENSEP HOLDP OUTP 0
VSENSEN HOLDN OUTN 0
HREADP READP 0 VSENSEP 1
HREADN READN 0 VSENSEN 1

* CODES
VB0 BAND0 0 {vdd*(floor(band_code/1)-2*floor(band_code/2))}
VB1 BAND1 0 {vdd*(floor(band_code/2)-2*floor(band_code/4))}
VB2 BAND2 0 {vdd*(floor(band_code/4)-2*floor(band_code/8))}
VB3 BAND3 0 {vdd*(floor(band_code/8)-2*floor(band_code/16))}
VB4 BAND4 0 {vdd*(floor(band_code/16)-2*floor(band_code/32))}
VB5 BAND5 0 {vdd*(floor(band_code/32)-2*floor(band_code/64))}
VF0 FINE0 0 {vdd*(floor(fine_code/1)-2*floor(fine_code/2))}
VF1 FINE1 0 {vdd*(floor(fine_code/2)-2*floor(fine_code/4))}
VF2 FINE2 0 {vdd*(floor(fine_code/4)-2*floor(fine_code/8))}
VF3 FINE3 0 {vdd*(floor(fine_code/8)-2*floor(fine_code/16))}
VF4 FINE4 0 {vdd*(floor(fine_code/16)-2*floor(fine_code/32))}
VF5 FINE5 0 {vdd*(floor(fine_code/32)-2*floor(fine_code/64))}
VF6 FINE6 0 {vdd*(floor(fine_code/64)-2*floor(fine_code/128))}
VF7 FINE7 0 {vdd*(floor(fine_code/128)-2*floor(fine_code/256))}

* LAST STAGE WITH ITS BANKS
XS INP INN OUTP OUTN TOP BOT VDD 0 dco_stage
XB BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 OUTP OUTN VDD 0 dco_band
XF FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 OUTP OUTN 0 dco_fine

.control
noise v(readp) VHOLDP dec 4 1k 10g
setplot noise1
wrdata noise.txt onoise_spectrum
quit 0
.endc
.end
