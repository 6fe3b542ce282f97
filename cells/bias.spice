* Huitrim bias mirrors

.subckt bias vdd vss ibias ib1 ib2

* input diode, 10 uA as four fingers
* Each leg is a self-cascode pair with both gates on ibias. The upper device, four times the
* W/L of the lower one, holds the lower drain near 0.1 V, so the outputs follow the diode
* while the OTA bias pins sit 0.3 to 0.6 V above it.
xmdiode ibias ibias diodelow vss sg13_lv_nmos w=3.6u l=0.5u ng=4 as=0.954p ad=0.684p ps=7.52u pd=5.12u ; upper, L 0.5u
xmdiodelow diodelow ibias vss vss sg13_lv_nmos w=3.6u l=2u ng=4 as=0.954p ad=0.684p ps=7.52u pd=5.12u ; gm/ID 10 at L 2u, 0.9u fingers

* first OTA, 5 uA
xmib1 ib1 ibias ib1low vss sg13_lv_nmos w=1.8u l=0.5u ng=2 as=0.612p ad=0.342p ps=4.96u pd=2.56u ; two fingers of the diode pair
xmib1low ib1low ibias vss vss sg13_lv_nmos w=1.8u l=2u ng=2 as=0.612p ad=0.342p ps=4.96u pd=2.56u

* second OTA, 2.5 uA
xmib2 ib2 ibias ib2low vss sg13_lv_nmos w=0.9u l=0.5u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; one finger
xmib2low ib2low ibias vss vss sg13_lv_nmos w=0.9u l=2u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* wire load estimates
cwib1 ib1 vss 20f
cwib2 ib2 vss 20f
cwibias ibias vss 20f
.ends bias
