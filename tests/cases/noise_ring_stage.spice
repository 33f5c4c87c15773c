* A ring_stage subcircuit as xschem netlists cells/ring_stage.sch (typed for the tests of
* urtide.noise.stage_devices; the devices and sizes of the schematic at the time of writing)
.subckt ring_stage inp inn outp outn vring vdd vss
*.PININFO inp:I inn:I outp:O outn:O vring:B vdd:B vss:B
XMNA outn inp vss vss sg13_lv_nmos w=6u l=0.15u ng=2 m=1
XMPA outn inp vring vring sg13_lv_pmos w=15u l=0.15u ng=6 m=1
XMNB outp inn vss vss sg13_lv_nmos w=6u l=0.15u ng=2 m=1
XMPB outp inn vring vring sg13_lv_pmos w=15u l=0.15u ng=6 m=1
XMNLN outn outp vss vss sg13_lv_nmos w=0.9u l=0.15u ng=1 m=1
XMPLN outn outp vring vring sg13_lv_pmos w=2.25u l=0.15u ng=1 m=1
XMNLP outp outn vss vss sg13_lv_nmos w=0.9u l=0.15u ng=1 m=1
XMPLP outp outn vring vring sg13_lv_pmos w=2.25u l=0.15u ng=1 m=1
.ends
