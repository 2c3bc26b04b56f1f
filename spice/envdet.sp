* Envelope detector

.subckt envdet antn det en vdd vss
* Enable
XMENP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMENN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* Reference current
XMPEN reftop enb vdd vdd sg13_lv_pmos w=2u l=0.13u
XRREF reftop vb vss rppd w=0.5u l=70u           ; 36 kohm, 20 uA at typ
XMREF vb vb vss vss sg13_lv_nmos w=4u l=0.13u
XMOFF vb enb vss vss sg13_lv_nmos w=0.5u l=0.13u   ; holds the detector off when disabled
XCVB vb vss cap_cmim w=10u l=10u                ; keeps 60 GHz off the reference diode

* Follower sink reference
* The sink has its own diode because its drain kicks the gate through Cgd at every code change, and that kick must not reach the detector gate bias.
XRREFS reftop vbs vss rppd w=0.5u l=70u
XMREFS vbs vbs vss vss sg13_lv_nmos w=4u l=0.13u
XMOFFS vbs enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* Coupling and gate bias
XCC antn gdet cap_cmim w=2.1u l=2.1u            ; 7 fF, the RF core allows 8 fF
XRB vb gdet vss rhigh w=0.5u l=3u

* Square-law device
XMDET dd gdet vss vss sg13_lv_nmos w=1u l=0.13u    ; small gate keeps the coupling divider near 0.7

* Mirror up to the filter
* The gate still gets about 0.7 of the ANT swing while disabled, so the header opens the rectifying branch.
XMPH vsup enb vdd vdd sg13_lv_pmos w=4u l=0.13u
XMPD dd dd vsup vdd sg13_lv_pmos w=2u l=0.5u
XCD dd vdd cap_cmim w=4u l=4u                   ; strips 60 GHz before the mirror
XMPM vf dd vsup vdd sg13_lv_pmos w=8u l=0.5u
XRL vf vss vss rppd w=0.5u l=43u

* Follower
* Low current density keeps its gate-source drop small, so that det stays above the sink's saturation
* down to -4 dBm at slow_cold. The width also keeps the output resistance low, because the comparator's
* enable kicks the live input by about 5 mV shortly before the first strobe.
XMFOL vdd vf det vss sg13_lv_nmos w=96u l=0.13u
XMSNK det vbs vss vss sg13_lv_nmos w=20u l=0.13u    ; 5 times the reference

* Output clamp
* Outside trim only leakage would set det, which left the operating point to gmin stepping. The clamp
* holds det at vss as the preset holds the hold node, and matches its drain load on the other comparator input.
XMDOFF det enb vss vss sg13_lv_nmos w=1u l=0.13u
.ends
