supply_monitor levels, hold, currents and PD pin
* ----------------------------------------------------------------------------
* supply_monitor.sp  Levels, hold, currents and PD pin of the supply monitor
* ----------------------------------------------------------------------------
* Five copies of the block, each on its own supply, give every figure from one
* transient. Every supply starts at 0 V and rises to the corner's level in 10 us,
* since the operating point at the full supply did not converge at slow_cold,
* and every copy has left reset by 30 us. Each output is read as a fraction of
* its copy's own supply (the B-sources rel*), and it switches where that
* fraction crosses one half.
* trip_v and release_v come from a ramp slow enough that neither the hold nor
* the comparator's delay moves them by more than a few millivolts.

.include ../../circuits/supply_monitor.spice

* ---- Records ----------------------------------------------------------------------
* The slow ramp leaves the corner's supply at 1 V per 100 us, crosses 2.98 to
* 2.55 V and back at 1 V per t_volt, and returns to the supply. The comparator
* lags the supply by several us: at 1 V per 0.5 ms the release level read 16 mV
* higher and the trip level 6 mV lower than at 1 V per 2 ms at typical. The
* ramp's low end lies more than 0.1 V below every trip level of the corners
* and crossings (2.73 to 2.79 V); it was 2.3 V, for a run 1.55 times longer.
.param t_volt = 2m
.param v_hi   = 2.98
.param v_low  = 2.55
.param t_a    = 50u
.param t_b    = 't_a + (vdd - v_hi)*100u'
.param t_c    = 't_b + (v_hi - v_low)*t_volt'
.param t_d    = 't_c + 20u'
.param t_e    = 't_d + (v_hi - v_low)*t_volt'
.param t_f    = 't_e + (vdd - v_hi)*100u'
.param t_stop = 'max(t_f + 10u, 1.05m)'

* ---- Loads as in the reference ---------------------------------------------------------
* rst and rstb each drive the gates of about ten small sg13_hv devices, and
* ready drives 1 pF towards the always-on domain.
.subckt monitor_load rst rstb ready
crst  rst   0 40f
crstb rstb  0 40f
crdy  ready 0 1p
.ends monitor_load

* ---- Copy 1: slow ramp down and up, PD held low -----------------------------------------
vs1 s1 0 dc 0 pwl(0 0 10u {vdd} {t_a} {vdd} {t_b} {v_hi} {t_c} {v_low} {t_d} {v_low}
+ {t_e} {v_hi} {t_f} {vdd})
vpd1 pdd1 0 dc 0
rpd1 pdd1 pd1 1k
x1 s1 0 pd1 rst1 rstb1 ready1 supply_monitor
xl1 rst1 rstb1 ready1 monitor_load
brel1 rel1 0 v='v(rst1)/max(v(s1), 0.1)'
bcmp1 cmp1 0 v='v(x1.od_b)/max(v(s1), 0.1)'

* ---- Copy 2: PD driven high, then let go ---------------------------------------------------
* The driver takes PD high at 40 us through 1 kOhm and a bench switch lets it
* go at 100 us; 1 pF stands for the pin and its wire.
vpd2 pdd2 0 dc 0 pwl(0 0 40u 0 40.1u {vdd})
rpd2 pdd2 pdr2 1k
vctl2 ctl2 0 dc 1 pwl(0 1 100u 1 100.01u 0)
spd2 pdr2 pd2 ctl2 0 swpd
.model swpd sw vt=0.5 vh=0.1 ron=1 roff=1e13
cpd2 pd2 0 1p
vs2 s2 0 dc 0 pwl(0 0 10u {vdd})
x2 s2 0 pd2 rst2 rstb2 ready2 supply_monitor
xl2 rst2 rstb2 ready2 monitor_load
brel2 rel2 0 v='v(ready2)/max(v(s2), 0.1)'
bpd2 pdrel2 0 v='v(pd2)/max(v(s2), 0.1)'

* ---- Copy 3: fall to v_low and return at 1 V/us ---------------------------------------------
vs3 s3 0 dc 0 pwl(0 0 10u {vdd} 40u {vdd} {40u + (vdd - v_low)*1u} {v_low}
+ {50u + (vdd - v_low)*1u} {v_low} {50u + 2*(vdd - v_low)*1u} {vdd})
vpd3 pdd3 0 dc 0
rpd3 pdd3 pd3 1k
x3 s3 0 pd3 rst3 rstb3 ready3 supply_monitor
xl3 rst3 rstb3 ready3 monitor_load
brel3 rel3 0 v='v(rst3)/max(v(s3), 0.1)'
bcmp3 cmp3 0 v='v(x3.od_b)/max(v(s3), 0.1)'

* ---- Copy 4: dip to 1.0 V in 1 us, back to the supply in 1 us -------------------------------------
vs4 s4 0 dc 0 pwl(0 0 10u {vdd} 40u {vdd} 41u 1.0 43u 1.0 44u {vdd})
vpd4 pdd4 0 dc 0
rpd4 pdd4 pd4 1k
x4 s4 0 pd4 rst4 rstb4 ready4 supply_monitor
xl4 rst4 rstb4 ready4 monitor_load
brel4 rel4 0 v='v(rst4)/max(v(s4), 0.1)'
bcmp4 cmp4 0 v='v(x4.od_b)/max(v(s4), 0.1)'

* ---- Copy 5: power-up over 1 ms with PD open ---------------------------------------------------------
* 10 GOhm stands for the open pin's leakage and gives the node a DC path.
vs5 s5 0 dc 0 pwl(0 0 10u 0 1.01m {vdd})
cpd5 pd5 0 1p
rpd5 pd5 0 10g
x5 s5 0 pd5 rst5 rstb5 ready5 supply_monitor
xl5 rst5 rstb5 ready5 monitor_load
brel5 rel5 0 v='v(rst5)/max(v(s5), 0.1)'
bcmp5 cmp5 0 v='v(x5.od_b)/max(v(s5), 0.1)'

* ---- Analysis -----------------------------------------------------------------------------------
* Every source is at 0 V at the start, so the run starts from rest without an
* operating point (uic). With one, ngspice's solution of that all-zero point
* failed with fast devices at -40 C and slow passives.
.tran 20n {t_stop} 0 2u uic

* ---- Levels from the slow ramp ---------------------------------------------------------------------
* release_v is read where the comparator's own output switches, without the hold.
.meas tran trip_v    find v(s1) when v(rel1)=0.5 rise=1 td={t_b}
.meas tran release_v find v(s1) when v(cmp1)=0.5 fall=1 td={t_d}
.meas tran hysteresis_mv param='(release_v - trip_v)*1e3'

* ---- Currents ------------------------------------------------------------------------------------------
.meas tran idd_ua    avg par('-i(vs1)*1e6') from=40u to={t_a}
.meas tran idd_pd_na avg par('-i(vs2)*1e9') from=80u to=95u
.meas tran pd_pin_ua avg par('-i(vpd2)*1e6') from=80u to=95u

* ---- PD pin ---------------------------------------------------------------------------------------------
* ready falls after PD rises; after the driver lets go, the pull-down takes PD
* below 0.3 of the supply and the block leaves reset by itself.
.meas tran t_pd_assert when v(rel2)=0.5 fall=1 td=30u
.meas tran pd_assert_ns param='(t_pd_assert - 40.05u)*1e9'
.meas tran t_pd_low when v(pdrel2)=0.3 fall=1 td=100u
.meas tran pd_release_us param='(t_pd_low - 100u)*1e6'
.meas tran t_ready2 when v(rel2)=0.5 rise=1 td=100u
.meas tran pd_ready_us param='(t_ready2 - 100u)*1e6'

* ---- Fall and return at 1 V/us -----------------------------------------------------------------------------
* assert_us is the time from the slow ramp's trip level to rst on the fall; hold_us
* runs from the comparator's switch on the return to the fall of rst.
.meas tran v_assert3 find v(s3) when v(rel3)=0.5 rise=1 td=30u
.meas tran assert_us param='trip_v - v_assert3'
.meas tran t_good3 when v(cmp3)=0.5 fall=1 td=45u
.meas tran t_rel3 when v(rel3)=0.5 fall=1 td=45u
.meas tran hold_us param='(t_rel3 - t_good3)*1e6'

* ---- Dip to 1.0 V --------------------------------------------------------------------------------------------
* rst as a fraction of the supply where the supply passes 1.2 V on its return,
* and the time from the comparator's switch to the first fall of rst after the
* dip began; a fall of rst before the switch would make it negative.
.meas tran dip_rst_1v2 find v(rel4) when v(s4)=1.2 rise=1 td=42u
.meas tran t_good4 when v(cmp4)=0.5 fall=1 td=42u
.meas tran t_rel4 when v(rel4)=0.5 fall=1 td=40u
.meas tran dip_hold_us param='(t_rel4 - t_good4)*1e6'

* ---- Power-up with PD open ----------------------------------------------------------------------------------------
* rst as a fraction of the supply at 1.2 V, and the supply where rst falls, which
* is the release level, since the 1 ms ramp moves only 5 mV in the hold.
.meas tran pup_rst_1v2 find v(rel5) when v(s5)=1.2 rise=1
.meas tran pup_release_v find v(s5) when v(rel5)=0.5 fall=1 td=0.3m

.end
