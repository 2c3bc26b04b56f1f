* Preamplified StrongARM comparator

.subckt sacomp inp inn clk en out outb vdd vss
* Bias reference
* The pull-up holds the mirror gate at vdd while en is low, so both tails are off as well as the reference.
XMREF bias bias vdd vdd sg13_lv_pmos w=2u l=1u
XRREF bias rbot vss rppd w=0.5u l=250u          ; 130 kohm, 5 uA at typ
XMREFS rbot en vss vss sg13_lv_nmos w=1u l=0.13u
XMREFU bias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* First stage
* Stage currents are set by recovery from a 30 mV input step within one 10 ns clock cycle, not by gain.
XMPT1 ptail1 bias vdd vdd sg13_lv_pmos w=16u l=1u    ; 38 uA
XMPP1 qn inp ptail1 ptail1 sg13_lv_pmos w=80u l=0.5u ng=4    ; area sets sigma(Vt) at 0.35 mV
XMPN1 qp inn ptail1 ptail1 sg13_lv_pmos w=80u l=0.5u ng=4
XRLP1 qp vss vss rppd w=1u l=48u                ; output near 0.24 V keeps the pair saturated at 0.05 V input
XRLN1 qn vss vss rppd w=1u l=48u

* Second stage
* No capacitor on pap and pan: the latch kick lifts them by about 0.25 V, which this stage has headroom for.
XMPT2 ptail2 bias vdd vdd sg13_lv_pmos w=8u l=1u     ; 19 uA
XMPP2 pan qp ptail2 ptail2 sg13_lv_pmos w=20u l=0.5u ng=2
XMPN2 pap qn ptail2 ptail2 sg13_lv_pmos w=20u l=0.5u ng=2
XRLP2 pap vss vss rppd w=1u l=96u
XRLN2 pan vss vss rppd w=1u l=96u

* Clock
XMCKP clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XMCKN clkb clk vss vss sg13_lv_nmos w=1u l=0.13u

* Latch input pair
XMTAIL tail clkb vdd vdd sg13_lv_pmos w=16u l=0.13u
XMINP dp pap tail tail sg13_lv_pmos w=4u l=0.5u    ; small gate limits the kick into pap and pan
XMINN dn pan tail tail sg13_lv_pmos w=4u l=0.5u

* Regeneration
XMXP xp xn dp vdd sg13_lv_pmos w=4u l=0.5u
XMXN xn xp dn vdd sg13_lv_pmos w=4u l=0.5u
XMYP xp xn vss vss sg13_lv_nmos w=8u l=1u       ; at l=0.5u it decides 0.7 ns sooner but doubles its offset share
XMYN xn xp vss vss sg13_lv_nmos w=8u l=1u

* Reset to ground while clk is low
XMRDP dp clkb vss vss sg13_lv_nmos w=1u l=0.13u
XMRDN dn clkb vss vss sg13_lv_nmos w=1u l=0.13u
XMRXP xp clkb vss vss sg13_lv_nmos w=1u l=0.13u
XMRXN xn clkb vss vss sg13_lv_nmos w=1u l=0.13u

* Output latch
* Inverters sit between the latch and the SR latch so that the load on xp and xn does not depend on the stored state.
XMIXPP xpb xp vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIXPN xpb xp vss vss sg13_lv_nmos w=0.5u l=0.13u
XMIXNP xnb xn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIXNN xnb xn vss vss sg13_lv_nmos w=0.5u l=0.13u
XMS1P out xnb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMS2P out outb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMS1N out xnb s1 vss sg13_lv_nmos w=1u l=0.13u
XMS2N s1 outb vss vss sg13_lv_nmos w=1u l=0.13u
XMR1P outb xpb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMR2P outb out vdd vdd sg13_lv_pmos w=1u l=0.13u
XMR1N outb xpb r1 vss sg13_lv_nmos w=1u l=0.13u
XMR2N r1 out r2 vss sg13_lv_nmos w=1u l=0.13u

* Clear while disabled
* en low forces outb high and, with the latch in reset, out low, so the SR latch never powers up at its midpoint.
XMR3P outb en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMR3N r2 en vss vss sg13_lv_nmos w=1u l=0.13u
.ends
