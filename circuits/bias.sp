* ------------------------------------------------------------------------------
* bias.sp    beta-multiplier bias, start-up and vcm follower
* ------------------------------------------------------------------------------

.subckt bias vdd vss pwr pwr_b iarray iamp vcm vcm_sense

* ------------------------------------------------------------------------------
* Beta-multiplier core
* ------------------------------------------------------------------------------

* PMOS mirror
XM3 vp   vp vdd  vdd sg13_hv_pmos w=4u  l=4u ng=1          $ 5 uA, long for supply rejection
XM4 vn   vp vdd  vdd sg13_hv_pmos w=4u  l=4u ng=1          $ matches XM3

* NMOS pair, 4:1
XM1  vn  vn vss  vss sg13_hv_nmos w=5u  l=4u ng=1          $ 5 uA diode
XM2A vp  vn nr   vss sg13_hv_nmos w=5u  l=4u ng=1          $ four copies of XM1
XM2B vp  vn nr   vss sg13_hv_nmos w=5u  l=4u ng=1
XM2C vp  vn nr   vss sg13_hv_nmos w=5u  l=4u ng=1
XM2D vp  vn nr   vss sg13_hv_nmos w=5u  l=4u ng=1

* degeneration
XR1 nr vss vss rppd w=1u l=96u b=0                         $ sets 5 uA at tt

XCW1 vn vss cparasitic c=50f
XCW2 vp vss cparasitic c=20f

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* kick holds vp low through XS3 until vn turns XS2 on
XS1 kick pwr_b vdd  vdd sg13_hv_pmos w=0.3u l=100u ng=1    $ 0.3 uA pull-up
XS2 kick vn    vss  vss sg13_hv_nmos w=2u   l=1u  ng=1     $ overrides XS1 once vn is up
XS3 vp   kick  vn   vss sg13_hv_nmos w=2u   l=1u  ng=1     $ injects into the NMOS diode

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

XP1 vp   pwr   vdd  vdd sg13_hv_pmos w=1u l=0.5u ng=1      $ PMOS gates to vdd
XP2 vn   pwr_b vss  vss sg13_hv_nmos w=1u l=0.5u ng=1      $ NMOS gates to vss
XP3 kick pwr_b vss  vss sg13_hv_nmos w=1u l=0.5u ng=1      $ start-up held off

* ------------------------------------------------------------------------------
* Output sinks
* ------------------------------------------------------------------------------

XO1 iarray vn vss vss sg13_hv_nmos w=2u  l=4u ng=1         $ 2 uA to the array reference
XO2 iamp   vn vss vss sg13_hv_nmos w=10u l=4u ng=1         $ 10 uA to the amplifier diode

* ------------------------------------------------------------------------------
* vcm source
* ------------------------------------------------------------------------------

* gated string
XV1 stop  pwr_b vdd  vdd sg13_hv_pmos w=4u l=0.5u ng=1     $ string switch
XRV1 stop  smid  vss rppd w=0.5u l=192u b=0                $ four equal segments, 8 uA at 3.3 V
XRV2 smid  tap   vss rppd w=0.5u l=192u b=0
XRV3 tap   sbot  vss rppd w=0.5u l=192u b=0
XRV4 sbot  vss   vss rppd w=0.5u l=192u b=0

* unity-gain follower
* The feedback input is a port of its own (vcm_sense), joined to vcm where the
* block is used, so that a bench can open the loop at that port.
XF1 fd    tap  ftail vss sg13_hv_nmos w=20u l=2u ng=2      $ input pair, 15 uA each
XF2 vcm   vcm_sense ftail vss sg13_hv_nmos w=20u l=2u ng=2
XF3 fd    fd   vdd   vdd sg13_hv_pmos w=8u  l=2u ng=1      $ mirror load
XF4 vcm   fd   vdd   vdd sg13_hv_pmos w=8u  l=2u ng=1
XF5 ftail vn   vss   vss sg13_hv_nmos w=30u l=4u ng=3      $ 30 uA tail, 6 x XM1

* vcm held low in power-down, mirror off
XV2 vcm   pwr_b vss vss sg13_hv_nmos w=2u l=0.5u ng=1
XV3 fd    pwr   vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1

XCV vcm vss cap_cmim w=40u l=40u                           $ 2.4 pF local decoupling
XCW3 vcm vss cparasitic c=100f

.ends bias
