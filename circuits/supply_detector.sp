* ------------------------------------------------------------------------------
* supply_detector.sp    vdd_logic detector in the vdd domain
* ------------------------------------------------------------------------------

.subckt supply_detector vdd vss vdd_logic good bad supply_ok

* ------------------------------------------------------------------------------
* Sense
* ------------------------------------------------------------------------------

* The load is the only static current while vdd_logic is up, about 0.15 uA.
* Small gates keep the sense node near 10 fF, so it crosses the trigger within
* a few hundred ns of a dip.
XMS   sense vdd_logic vss   vss sg13_hv_nmos w=1u   l=1u   ng=1 ; trips at 0.5 to 0.7 V, far below 1.08 V
XML1  sense vss       load1 vdd sg13_hv_pmos w=0.3u l=100u ng=1 ; load, two in series
XML2  load1 vss       vdd   vdd sg13_hv_pmos w=0.3u l=100u ng=1

* ------------------------------------------------------------------------------
* Trigger and drivers in the vdd domain
* ------------------------------------------------------------------------------

* Schmitt trigger, so that a slow sense edge snaps once and no driver below
* sits at mid-rail through a slow vdd_logic ramp
XT1P  tp    sense vdd   vdd sg13_hv_pmos w=0.3u l=1u   ng=1
XT2P  ready sense tp    vdd sg13_hv_pmos w=0.3u l=1u   ng=1
XT3P  tp    ready vss   vdd sg13_hv_pmos w=0.3u l=2u   ng=1 ; feedback
XT1N  tn    sense vss   vss sg13_hv_nmos w=0.3u l=1u   ng=1
XT2N  ready sense tn    vss sg13_hv_nmos w=0.3u l=1u   ng=1
XT3N  tn    ready vdd   vss sg13_hv_nmos w=0.3u l=2u   ng=1 ; feedback

* small stage, then the two line drivers
XIAP  early ready vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1
XIAN  early ready vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XIBP  good  early vdd vdd sg13_hv_pmos w=4u   l=0.45u ng=1 ; 32 shifter gates and their route
XIBN  good  early vss vss sg13_hv_nmos w=2u   l=0.45u ng=1
XICP  bad   good  vdd vdd sg13_hv_pmos w=4u   l=0.45u ng=1 ; same load
XICN  bad   good  vss vss sg13_hv_nmos w=2u   l=0.45u ng=1

* ------------------------------------------------------------------------------
* Sequencer clear, back to the vdd_logic domain
* ------------------------------------------------------------------------------

* hv inverter on vdd_logic: a 3.3 V high on its gate turns the PMOS hard off
XO1P  supply_ok bad vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u ng=1
XO1N  supply_ok bad vss       vss       sg13_hv_nmos w=1u l=0.45u ng=1

.ends supply_detector
