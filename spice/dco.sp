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

* BAND DRIVERS
* Each band pin sees a driver rather than the switches, whose gates would hold a kit cell's
* edge for about a nanosecond on the top bit. Bit i switches 144*2^i fins over the three stages.
NDP0A BANDN0 BAND0 VDD VDD pmos_lvt l=20n nfin=2 m=1 $ a sixth of the second stage
NDN0A BANDN0 BAND0 VSS VSS nmos_lvt l=20n nfin=1 m=1
NDP0B BANDD0 BANDN0 VDD VDD pmos_lvt l=20n nfin=9 m=1 $ a sixteenth of the 144 switch fins
NDN0B BANDD0 BANDN0 VSS VSS nmos_lvt l=20n nfin=5 m=1
NDP1A BANDN1 BAND1 VDD VDD pmos_lvt l=20n nfin=3 m=1 $ a sixth of the second stage
NDN1A BANDN1 BAND1 VSS VSS nmos_lvt l=20n nfin=2 m=1
NDP1B BANDD1 BANDN1 VDD VDD pmos_lvt l=20n nfin=18 m=1 $ a sixteenth of the 288 switch fins
NDN1B BANDD1 BANDN1 VSS VSS nmos_lvt l=20n nfin=9 m=1
NDP2A BANDN2 BAND2 VDD VDD pmos_lvt l=20n nfin=6 m=1 $ a sixth of the second stage
NDN2A BANDN2 BAND2 VSS VSS nmos_lvt l=20n nfin=3 m=1
NDP2B BANDD2 BANDN2 VDD VDD pmos_lvt l=20n nfin=36 m=1 $ a sixteenth of the 576 switch fins
NDN2B BANDD2 BANDN2 VSS VSS nmos_lvt l=20n nfin=18 m=1
NDP3A BANDN3 BAND3 VDD VDD pmos_lvt l=20n nfin=12 m=1 $ a sixth of the second stage
NDN3A BANDN3 BAND3 VSS VSS nmos_lvt l=20n nfin=6 m=1
NDP3B BANDD3 BANDN3 VDD VDD pmos_lvt l=20n nfin=72 m=1 $ a sixteenth of the 1152 switch fins
NDN3B BANDD3 BANDN3 VSS VSS nmos_lvt l=20n nfin=36 m=1
NDP4A BANDN4 BAND4 VDD VDD pmos_lvt l=20n nfin=24 m=1 $ a sixth of the second stage
NDN4A BANDN4 BAND4 VSS VSS nmos_lvt l=20n nfin=12 m=1
NDP4B BANDD4 BANDN4 VDD VDD pmos_lvt l=20n nfin=144 m=1 $ a sixteenth of the 2304 switch fins
NDN4B BANDD4 BANDN4 VSS VSS nmos_lvt l=20n nfin=72 m=1
NDP5A BANDN5 BAND5 VDD VDD pmos_lvt l=20n nfin=48 m=1 $ a sixth of the second stage
NDN5A BANDN5 BAND5 VSS VSS nmos_lvt l=20n nfin=24 m=1
NDP5B BANDD5 BANDN5 VDD VDD pmos_lvt l=20n nfin=288 m=1 $ a sixteenth of the 4608 switch fins
NDN5B BANDD5 BANDN5 VSS VSS nmos_lvt l=20n nfin=144 m=1
CDN0 BANDN0 VSS {0.15f*wire*cscale}
CDN1 BANDN1 VSS {0.15f*wire*cscale}
CDN2 BANDN2 VSS {0.15f*wire*cscale}
CDN3 BANDN3 VSS {0.15f*wire*cscale}
CDN4 BANDN4 VSS {0.15f*wire*cscale}
CDN5 BANDN5 VSS {0.15f*wire*cscale}
CDD0 BANDD0 VSS {0.15f*wire*cscale}
CDD1 BANDD1 VSS {0.15f*wire*cscale}
CDD2 BANDD2 VSS {0.15f*wire*cscale}
CDD3 BANDD3 VSS {0.15f*wire*cscale}
CDD4 BANDD4 VSS {0.15f*wire*cscale}
CDD5 BANDD5 VSS {0.15f*wire*cscale}

* BAND BANK
XB1 BANDD0 BANDD1 BANDD2 BANDD3 BANDD4 BANDD5 S1P S1N VDD VSS dco_band
XB2 BANDD0 BANDD1 BANDD2 BANDD3 BANDD4 BANDD5 S2P S2N VDD VSS dco_band
XB3 BANDD0 BANDD1 BANDD2 BANDD3 BANDD4 BANDD5 OUTP OUTN VDD VSS dco_band

* FINE BANK
* The bank sits on one stage only, so an LSB of 14 fins stays near 1.5 MHz.
XF FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 OUTP OUTN VSS dco_fine
.ends
