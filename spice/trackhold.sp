* Track-and-hold

.subckt trackhold in hold take clk pre vdd vss
* Track while take is high and clk is low
* clk drives the NOR directly so that the hold edge is one gate after the clk pin. Its pMOS sits
* below the take pMOS, so that outside trim the clock no longer pumps channel charge from vdd.
XMTKP takeb take vdd vdd sg13_lv_pmos w=1u l=0.13u
XMTKN takeb take vss vss sg13_lv_nmos w=0.5u l=0.13u
XMNR2P nr1 takeb vdd vdd sg13_lv_pmos w=12u l=0.13u
XMNR1P sn clk nr1 vdd sg13_lv_pmos w=12u l=0.13u
XMNR1N sn clk vss vss sg13_lv_nmos w=6u l=0.13u
XMNR2N sn takeb vss vss sg13_lv_nmos w=6u l=0.13u
XMSPP sp sn vdd vdd sg13_lv_pmos w=6u l=0.13u
XMSPN sp sn vss vss sg13_lv_nmos w=3u l=0.13u

* Switch
* nMOS carries the track at slow_cold, where the input sits below 0.35 V.
XMSWN in sn hold vss sg13_lv_nmos w=16u l=0.13u
XMSWP in sp hold vdd sg13_lv_pmos w=8u l=0.13u

* Charge cancellation, half-size dummies on both sides
* The input side needs them too, because a kick on the follower output couples into its high-impedance gate and recovers slowly.
XMDMN hold sp hold vss sg13_lv_nmos w=8u l=0.13u
XMDMP hold sn hold vdd sg13_lv_pmos w=4u l=0.13u
XMDIN in sp in vss sg13_lv_nmos w=8u l=0.13u
XMDIP in sn in vdd sg13_lv_pmos w=4u l=0.13u

* Designed hold step
* sp rises at the hold edge, so this capacitor lifts the held level in the direction of more RF power.
* Sized in the search's own sequence at code 0's live level, 5.6 mV at typ, where no overshoot of the follower adds to it.
XCSTEP sp hold cap_cmim w=1.9u l=1.9u

* Hold capacitor and its twin on the live input
XCH hold vss cap_cmim w=25u l=25u
XCLIVE in vss cap_cmim w=25u l=25u                  ; equal load on both comparator inputs

* Preset low
XMPRE hold pre vss vss sg13_lv_nmos w=1u l=0.13u
.ends
