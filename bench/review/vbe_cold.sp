VBE of a core-sized follower and a Gilbert upper device at -40 C
* Review case S2. The follower (Nx=2, 2 mA) sits on the high path level and
* drives an upper device (Nx=2, 4 mA) whose collector is at the idle load
* level, VCC - 0.7 V. The idle device of the pair shares this emitter, so its
* VCE is v(load) - v(ue). The .lib line selects hbt_typ, hbt_wcs or hbt_bcs.
* Run beside the kit's ngspice .spiceinit with PDK=ihp-sg13g2.
.lib cornerHBT.lib hbt_wcs
.temp -40
vcc vcc 0 3.3
vtop top 0 3.3
xf vcc top fe 0 npn13G2 Nx=2
if fe 0 2m
vload load 0 2.6
xu load fe ue 0 npn13G2 Nx=2
iu ue 0 4m
.control
set num_threads=1
op
print v(top)-v(fe) v(fe)-v(ue) v(load)-v(ue)
.endc
.end
