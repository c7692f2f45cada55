.subckt dco VDD VSS VBP EN BAND0 BAND1 BAND2 BAND3 BAND4 BAND5
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 OUTP OUTN

* HEAD AND FOOTER
NHEAD TOP VBP VDD VDD pmos_lvt l=40n nfin=2000 m=1 $ light starving, about 0.1 V across at tt
NFOOT BOT EN VSS VSS nmos_lvt l=40n nfin=1000 m=1 $ EN low opens the ring
CTOP TOP VSS {0.15f*wire*cscale}
CBOT BOT VSS {0.15f*wire*cscale}

* RING
XS1 OUTP OUTN S1P S1N TOP BOT VDD VSS dco_stage
XS2 S1P S1N S2P S2N TOP BOT VDD VSS dco_stage
XS3 S2P S2N OUTP OUTN TOP BOT VDD VSS dco_stage

* BAND BANK
XB1 BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 S1P S1N VDD VSS dco_band
XB2 BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 S2P S2N VDD VSS dco_band
XB3 BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 OUTP OUTN VDD VSS dco_band

* FINE BANK
* The bank sits on one stage only, so an LSB of 8 fins stays under 1 MHz.
XF FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 OUTP OUTN VSS dco_fine
.ends
