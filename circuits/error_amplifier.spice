* ----------------------------------------------------------------------------
* error_amplifier.spice  Collector sense stage, Miller capacitor, follower
* ----------------------------------------------------------------------------

.subckt error_amplifier vdd vss x y z vref nb

* ---- Sense stage ----------------------------------------------------------------
* The sense devices share the mirror's density, so X sits at Y when Z balances.
xma2 nb y vdd vdd sg13_hv_pmos w=4u l=5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA, a fifth of the mirror
xma1 z x vdd vdd sg13_hv_pmos w=4u l=5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gain device on X
xmn2 nb nb vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long, for output resistance at Z
xmn1 z nb vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- Compensation -------------------------------------------------------------
xrz z zc vss rhigh w=0.5u l=34u b=0 $ about 100 kOhm, moves the zero of Cc out of band
xcc zc x cap_cmim w=36u l=36u $ about 2 pF

* ---- Follower -------------------------------------------------------------------
xmnf vdd z vref vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ drives the base node and the 5 pF load
xmns vref nb vss vss sg13_hv_nmos w=30u l=4u as=10.2p ad=10.2p ps=60.68u pd=60.68u $ 15 uA sink, raises the follower's gm against the 5 pF load

* ---- Wire loads ---------------------------------------------------------------
xcw_z z vss cparasitic c=10f
xcw_nb nb vss cparasitic c=5f

.ends error_amplifier
