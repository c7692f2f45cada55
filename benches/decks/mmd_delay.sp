mmd delay from the CLKIN edge that ends a count to FB, at one fixed P
.include header.sp
.include cells.sp
.include spice/mmd.sp

.param fclk=5.5g p_code=6 periods=5
.param tstop={periods*(16+p_code)/fclk}
.csparam t_stop={tstop}

* SUPPLIES
VDD VDD 0 {vdd}
VDIV VDDM 0 {vdd} $ divider only

* CLKIN DRIVER
VCK CKS 0 PULSE(0 {vdd} 50p 15p 15p {0.5/fclk-15p} {1/fclk})
ND1 CKM CKS VDD VDD pmos_lvt l=20n nfin=2 m=1
ND2 CKM CKS 0 0 nmos_lvt l=20n nfin=2 m=1
ND3 CLKIN CKM VDD VDD pmos_lvt l=20n nfin=4 m=1
ND4 CLKIN CKM 0 0 nmos_lvt l=20n nfin=4 m=1

* DIVIDER
XMMD VDDM 0 CLKIN P0 P1 P2 P3 FB mmd
CFB FB 0 {4f*cscale} $ converter input and one kit cell

* P BITS THROUGH LOGIC BUFFERS
VS0 PS0 0 {vdd*(floor(p_code/1)-2*floor(p_code/2))}
VS1 PS1 0 {vdd*(floor(p_code/2)-2*floor(p_code/4))}
VS2 PS2 0 {vdd*(floor(p_code/4)-2*floor(p_code/8))}
VS3 PS3 0 {vdd*(floor(p_code/8)-2*floor(p_code/16))}
NB01 PM0 PS0 VDD VDD pmos_lvt l=20n nfin=2 m=1
NB02 PM0 PS0 0 0 nmos_lvt l=20n nfin=2 m=1
NB03 P0 PM0 VDD VDD pmos_lvt l=20n nfin=2 m=1
NB04 P0 PM0 0 0 nmos_lvt l=20n nfin=2 m=1
NB11 PM1 PS1 VDD VDD pmos_lvt l=20n nfin=2 m=1
NB12 PM1 PS1 0 0 nmos_lvt l=20n nfin=2 m=1
NB13 P1 PM1 VDD VDD pmos_lvt l=20n nfin=2 m=1
NB14 P1 PM1 0 0 nmos_lvt l=20n nfin=2 m=1
NB21 PM2 PS2 VDD VDD pmos_lvt l=20n nfin=2 m=1
NB22 PM2 PS2 0 0 nmos_lvt l=20n nfin=2 m=1
NB23 P2 PM2 VDD VDD pmos_lvt l=20n nfin=2 m=1
NB24 P2 PM2 0 0 nmos_lvt l=20n nfin=2 m=1
NB31 PM3 PS3 VDD VDD pmos_lvt l=20n nfin=2 m=1
NB32 PM3 PS3 0 0 nmos_lvt l=20n nfin=2 m=1
NB33 P3 PM3 VDD VDD pmos_lvt l=20n nfin=2 m=1
NB34 P3 PM3 0 0 nmos_lvt l=20n nfin=2 m=1

* The divider has no reset and no DC solution of its own, so the run starts from
* zero volts on every node, as in mmd_count.sp, and its first FB period is not read.
.options method=trap minbreak=10f
.tran {1/(90*fclk)} {tstop} uic

.control
run
let t_end = vecmax(time)
if t_end < 0.999*t_stop
  echo mmd_delay: run stopped at $&t_end
  quit 1
end
wrdata divider.txt v(clkin) v(fb)
quit 0
.endc
.end
