rs_latch bench: set, reset, RST dominance and driver delays
.param vdd=3.3
.param tr=0.2n

VDD VDD 0 {vdd}
VSS VSS 0 0
VS S 0 pwl(0 0 20n 0 {20n+tr} {vdd} 30n {vdd} {30n+tr} 0 200n 0 {200n+tr} {vdd} 300n {vdd} {300n+tr} 0 400n 0 {400n+tr} {vdd} 460n {vdd} {460n+tr} 0 700n 0 {700n+tr} {vdd} 720n {vdd} {720n+tr} 0)
VR R 0 pwl(0 0 100n 0 {100n+tr} {vdd} 110n {vdd} {110n+tr} 0 200n 0 {200n+tr} {vdd} 300n {vdd} {300n+tr} 0 730n 0 {730n+tr} {vdd} 740n {vdd} {740n+tr} 0)
VRST RST 0 pwl(0 0 150n 0 {150n+tr} {vdd} 350n {vdd} {350n+tr} 0 420n 0 {420n+tr} {vdd} 440n {vdd} {440n+tr} 0 600n 0 {600n+tr} {vdd} 650n {vdd} {650n+tr} 0 760n 0 {760n+tr} {vdd} 800n {vdd} {800n+tr} 0)

XLAT S R RST CLK CHGB DIS VDD VSS rs_latch
CCLK CLK 0 100f
CCHG CHGB 0 10f
CDIS DIS 0 10f

.tran 50p 900n

* SET AND RESET
.meas tran set_clk find v(CLK) at=80n
.meas tran set_chgb find v(CHGB) at=80n
.meas tran set_dis find v(DIS) at=80n
.meas tran reset_clk find v(CLK) at=140n
.meas tran reset_chgb find v(CHGB) at=140n
.meas tran reset_dis find v(DIS) at=140n

* S AND R HIGH UNDER RST
.meas tran both_chgb find v(CHGB) at=250n
.meas tran both_dis find v(DIS) at=250n
.meas tran both_clk find v(CLK) at=250n

* RST ALONE HOLDS DISCHARGE
.meas tran hold_dis find v(DIS) at=330n
.meas tran hold_chgb find v(CHGB) at=330n
.meas tran kept_dis find v(DIS) at=380n

* RST WITH S HIGH, THEN RELEASE
.meas tran held_dis find v(DIS) at=435n
.meas tran held_chgb find v(CHGB) at=435n
.meas tran start_clk find v(CLK) at=455n
.meas tran start_chgb find v(CHGB) at=455n
.meas tran start_dis find v(DIS) at=455n

* RST MID-CHARGE AND MID-DISCHARGE
.meas tran midc_dis find v(DIS) at=630n
.meas tran midc_chgb find v(CHGB) at=630n
.meas tran midd_dis find v(DIS) at=790n
.meas tran midd_chgb find v(CHGB) at=790n
.meas tran after_dis find v(DIS) at=850n

* DRIVER DELAYS
.meas tran ts when v(S)={vdd/2} rise=1 from=390n
.meas tran tdis when v(DIS)={vdd/2} fall=1 from=390n
.meas tran tr1 when v(R)={vdd/2} rise=1 from=90n
.meas tran tchg when v(CHGB)={vdd/2} rise=1 from=90n
.meas tran clk_rise when v(CLK)={0.1*vdd} rise=1
.meas tran clk_rise9 when v(CLK)={0.9*vdd} rise=1

.meas tran set_ok param='set_clk>0.9*vdd && set_chgb<0.1*vdd && set_dis<0.1*vdd'
.meas tran reset_ok param='reset_clk<0.1*vdd && reset_chgb>0.9*vdd && reset_dis>0.9*vdd'
.meas tran rst_both_off param='both_chgb>0.9*vdd && both_dis<0.1*vdd && both_clk<0.1*vdd'
.meas tran rst_hold param='hold_dis>0.9*vdd && hold_chgb>0.9*vdd && kept_dis>0.9*vdd'
.meas tran rst_s_both_off param='held_dis<0.1*vdd && held_chgb>0.9*vdd'
.meas tran release_ok param='start_clk>0.9*vdd && start_chgb<0.1*vdd && start_dis<0.1*vdd'
.meas tran rst_mid_charge param='midc_dis>0.9*vdd && midc_chgb>0.9*vdd'
.meas tran rst_mid_discharge param='midd_dis>0.9*vdd && midd_chgb>0.9*vdd && after_dis>0.9*vdd'
.meas tran s_to_dis_ns param='(tdis-ts)*1e9'
.meas tran r_to_chgb_ns param='(tchg-tr1)*1e9'
.meas tran clk_rise_ns param='(clk_rise9-clk_rise)*1e9'
.end
