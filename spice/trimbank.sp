* Binary trim bank on the ANT node

.subckt trimunit antn k n vss
XC antn u cap_cmim w=1.79u l=1.79u                  ; 5.0 fF plate, 1.5 fF step at typ
XM u gi vss vss sg13_lv_nmos w=17u l=0.13u ng=1     ; one finger, because extraction writes a device a finger and the trim run is costed per device
XRG gi k vss rhigh w=0.5u l=7.2u
XRN u n vss rhigh w=0.5u l=7.2u
.ends

.subckt trimbank antn k0 k1 k2 k3 n0 n1 n2 n3 vss
* Bit 0
XU0 antn k0 n0 vss trimunit

* Bit 1
XU1A antn k1 n1 vss trimunit
XU1B antn k1 n1 vss trimunit

* Bit 2
XU2A antn k2 n2 vss trimunit
XU2B antn k2 n2 vss trimunit
XU2C antn k2 n2 vss trimunit
XU2D antn k2 n2 vss trimunit

* Bit 3
XU3A antn k3 n3 vss trimunit
XU3B antn k3 n3 vss trimunit
XU3C antn k3 n3 vss trimunit
XU3D antn k3 n3 vss trimunit
XU3E antn k3 n3 vss trimunit
XU3F antn k3 n3 vss trimunit
XU3G antn k3 n3 vss trimunit
XU3H antn k3 n3 vss trimunit
.ends
