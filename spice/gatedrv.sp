* Switch and bank gate drivers

.subckt gatedrv mode c0 c1 c2 c3 g3 b3 g4 b4 k0 k1 k2 k3 n0 n1 n2 n3 vdd vss
* Mid rail for off-state islands
* Off islands sit near vdd/2 so that the gate-drain stress of an off switch stays inside 1.5 V at 6 dBm.
XRTOP vdd vmid vss rhigh w=0.5u l=72u        ; about 230 kohm, 2.8 uA at 1.32 V, 4.4 uA with bcs resistors
XRBOT vmid vss vss rhigh w=0.5u l=72u
XCMID vmid vss cap_cmim w=20u l=20u          ; holds vmid through island recharge

* Tx mode: M3 off, M4 on
XMODE_B gmode_b mode vdd vss drvinv
XG3 g3 mode vdd vss drvinv
XG4 g4 gmode_b vdd vss drvinv
XB3 b3 g3 vmid vss drvinv
XB4 b4 g4 vmid vss drvinv

* Bank bits
* The bit drivers are four times the minimum, because eight bank gates that cross threshold slowly at a
* carry leave the ANT level low for longer than the detector recovers from before the strobe.
XC0_B c0_b c0 vdd vss drvinv
XC1_B c1_b c1 vdd vss drvinv
XC2_B c2_b c2 vdd vss drvinv
XC3_B c3_b c3 vdd vss drvinv
XK0 k0 c0_b vdd vss drvinv wp=4u wn=2u
XK1 k1 c1_b vdd vss drvinv wp=4u wn=2u
XK2 k2 c2_b vdd vss drvinv wp=4u wn=2u
XK3 k3 c3_b vdd vss drvinv wp=4u wn=2u
XN0 n0 k0 vmid vss drvinv
XN1 n1 k1 vmid vss drvinv
XN2 n2 k2 vmid vss drvinv
XN3 n3 k3 vmid vss drvinv
.ends

.subckt drvinv out in vsup vss wp=1u wn=0.5u
* Loads are rhigh-fed gates and islands, so minimum devices serve elsewhere
XMP out in vsup vsup sg13_lv_pmos w={wp} l=0.13u   ; 1 um so the mid-rail copy still pulls up at slow_cold
XMN out in vss vss sg13_lv_nmos w={wn} l=0.13u
.ends
