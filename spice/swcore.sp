* RF switch core

.subckt swcore tx ant rx antn txn brn rxn l5n g3 b3 g4 b4 vss
* Finger count of M3 and of each M4 unit, the same as FINGERS in the layout
.param fingers=5

* Port DC blocks
XCTX txn tx vss cap_rfcmim w=22u l=22u wfeed=20u    ; 22 um plate series-resonates near 62 GHz
XCANT antn ant vss cap_rfcmim w=22u l=22u wfeed=20u
XCRX rxn rx vss cap_rfcmim w=22u l=22u wfeed=20u

* Branch DC block between the TX and RX islands
XCBR brn antn vss cap_rfcmim w=22u l=22u wfeed=20u

* Tx shunt M3
XM3 txn g3i s3 vss sg13_lv_nmos w=90u l=0.13u ng={fingers}    ; 90 um, since its off capacitance with the drawn wiring (83 fF at typ) is the Tx-side pi capacitor
XRG3 g3i g3 vss rhigh w=0.5u l=7.2u
XRD3 txn b3 vss rhigh w=0.5u l=7.2u
XRS3 s3 b3 vss rhigh w=0.5u l=7.2u
XCS3 s3 vss vss cap_rfcmim w=22u l=22u wfeed=20u

* Rx shunt M4, two M3 units
XM4A rxn g4a s4 vss sg13_lv_nmos w=90u l=0.13u ng={fingers}
XM4B rxn g4b s4 vss sg13_lv_nmos w=90u l=0.13u ng={fingers}
XRG4A g4a g4 vss rhigh w=0.5u l=7.2u
XRG4B g4b g4 vss rhigh w=0.5u l=7.2u
XRD4 rxn b4 vss rhigh w=0.5u l=7.2u
XRS4 s4 b4 vss rhigh w=0.5u l=7.2u
XCS4A s4 vss vss cap_rfcmim w=22u l=22u wfeed=20u    ; two bypasses, since M4 carries twice the current
XCS4B s4 vss vss cap_rfcmim w=22u l=22u wfeed=20u

* L5 return
XCRET l5n vss vss cap_rfcmim w=22u l=22u wfeed=20u
.ends
