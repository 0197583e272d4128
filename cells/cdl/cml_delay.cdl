* CML programmable delay: a short path of one stage and a long path of three,
* interpolated by a Gilbert cell whose lower segments of 1, 2 and 4 units follow
* the code C2 C1 C0. Code 0 takes the short path, code 7 the long one.

* PATH STAGE
* 3 mA tail, 100 ohm loads, 300 mV single-ended swing; 0.8 V over RT.
.SUBCKT cml_stage INP INN OUTP OUTN VCC VBT GND
Q1 OUTN INP E GND npn13G2 Nx=2 le=0.9u we=0.07u
Q2 OUTP INN E GND npn13G2 Nx=2 le=0.9u we=0.07u
RL1 VCC OUTN GND rppd w=2u l=0.5u m=1
RL2 VCC OUTP GND rppd w=2u l=0.5u m=1
QT E VBT ET GND npn13G2V Nx=2 le=4u we=0.12u
RT ET GND GND rppd w=2u l=1.79u m=1
.ENDS

* CORE FOLLOWER
* Same emitter area as the Gilbert device that it drives; 2 mA sink, 0.8 V over RS.
.SUBCKT cml_follower IN OUT VCF VBT GND
Q1 VCF IN OUT GND npn13G2 Nx=2 le=0.9u we=0.07u
QS OUT VBT ES GND npn13G2V Nx=2 le=2.5u we=0.12u
RS ES GND GND rppd w=2u l=2.815u m=1
.ENDS

* OUTPUT FOLLOWER
* 2 mA sink with 0.3 V over RS, because the output sits at about 1.4 V.
.SUBCKT cml_outfollower IN OUT VCF VBO GND
Q1 VCF IN OUT GND npn13G2 Nx=2 le=0.9u we=0.07u
QS OUT VBO ES GND npn13G2V Nx=2 le=2.5u we=0.12u
RS ES GND GND rppd w=2u l=0.885u m=1
.ENDS

* GILBERT SEGMENT
* One unit of 4/7 mA. BS high steers it to the short pair, BL high to the long one.
.SUBCKT cml_segment BS BL ES EL VBG GND
Q1 ES BS E GND npn13G2 Nx=1 le=0.9u we=0.07u
Q2 EL BL E GND npn13G2 Nx=1 le=0.9u we=0.07u
QT E VBG ET GND npn13G2 Nx=1 le=0.9u we=0.07u
RT ET GND GND rppd w=1u l=1.085u m=1
.ENDS

* GILBERT CELL
* Both upper pairs share the 75 ohm loads, which hang from CM.
.SUBCKT cml_gilbert SP SN LP LN OUTP OUTN CM VBG BS0 BL0 BS1 BL1 BS2 BL2 GND
QSP OUTN SP ES GND npn13G2 Nx=2 le=0.9u we=0.07u
QSN OUTP SN ES GND npn13G2 Nx=2 le=0.9u we=0.07u
QLP OUTN LP EL GND npn13G2 Nx=2 le=0.9u we=0.07u
QLN OUTP LN EL GND npn13G2 Nx=2 le=0.9u we=0.07u
RLP CM OUTP GND rppd w=3u l=0.6u m=1
RLN CM OUTN GND rppd w=3u l=0.6u m=1
XU0 BS0 BL0 ES EL VBG GND cml_segment
XU1A BS1 BL1 ES EL VBG GND cml_segment
XU1B BS1 BL1 ES EL VBG GND cml_segment
XU2A BS2 BL2 ES EL VBG GND cml_segment
XU2B BS2 BL2 ES EL VBG GND cml_segment
XU2C BS2 BL2 ES EL VBG GND cml_segment
XU2D BS2 BL2 ES EL VBG GND cml_segment
.ENDS

* CODE BIAS
* Each base has its own divider from VCC, 1.6 V with its switch open and 1.35 V
* with it closed. The bit closes the short side's switch and its complement the
* long side's, so the conducting base is always the high one. With VDDL and the
* bit at 0 V both switches are open and the segment splits its current. The
* inverter has the sizes of the library's inv_x1, whose drawing the block uses.
.SUBCKT cml_code C VDDL VCC BS BL GND
MP CB C VDDL VDDL sg13_lv_pmos W=1.12u L=0.13u
MN CB C GND GND sg13_lv_nmos W=0.74u L=0.13u
R1S VCC BS GND rppd w=1u l=16.175u m=1
R2S BS GND GND rppd w=1u l=15.205u m=1
R3S BS DS GND rppd w=1u l=39.58u m=1
MSS DS C GND GND sg13_hv_nmos W=10u L=0.45u
R1L VCC BL GND rppd w=1u l=16.175u m=1
R2L BL GND GND rppd w=1u l=15.205u m=1
R3L BL DL GND rppd w=1u l=39.58u m=1
MSL DL CB GND GND sg13_hv_nmos W=10u L=0.45u
.ENDS

* BIAS
* Diode-connected references with the emitter drop of the devices that they
* mirror: 0.8 V for path tails and core-follower sinks (VBT), 0.3 V for output
* sinks (VBO) and 0.2 V for Gilbert segments (VBG).
.SUBCKT cml_bias VCC VBT VBO VBG GND
RRT VCC VBT GND rppd w=1u l=6.035u m=1
QRT VBT VBT ERT GND npn13G2V Nx=1 le=2.5u we=0.12u
RERT ERT GND GND rppd w=1u l=2.825u m=1
RRO VCC VBO GND rppd w=1u l=8.05u m=1
QRO VBO VBO ERO GND npn13G2V Nx=1 le=2.5u we=0.12u
RERO ERO GND GND rppd w=1u l=0.89u m=1
RRG VCC VBG GND rppd w=1u l=15.01u m=1
QRG VBG VBG ERG GND npn13G2 Nx=1 le=0.9u we=0.07u
RERG ERG GND GND rppd w=1u l=1.085u m=1
.ENDS

* TOP
* To hold every VCE under BVCEO, the core followers' collectors sit 0.15 V under
* VCC, the Gilbert loads hang from CM, 0.85 V under VCC, and the output followers'
* collectors sit 1.0 V under VCC. An output follower's VCE is its VBE plus the swing
* below its collector's node, and it peaked at 1.295 V in the delay bench at the
* fast corner while that node was CM.
.SUBCKT cml_delay VCC VDDL GND INP INN C0 C1 C2 OUTP OUTN
*.PININFO VCC:B VDDL:B GND:B INP:I INN:I C0:I C1:I C2:I OUTP:O OUTN:O
XB VCC VBT VBO VBG GND cml_bias
XIN INP INN AP AN VCC VBT GND cml_stage
XS1 AP AN SP SN VCC VBT GND cml_stage
XL1 AP AN L1P L1N VCC VBT GND cml_stage
XL2 L1P L1N L2P L2N VCC VBT GND cml_stage
XL3 L2P L2N LP LN VCC VBT GND cml_stage
RFS VCC VCFS GND rppd w=6u l=0.6u m=1
XFSP SP FSP VCFS VBT GND cml_follower
XFSN SN FSN VCFS VBT GND cml_follower
RFL VCC VCFL GND rppd w=6u l=0.6u m=1
XFLP LP FLP VCFL VBT GND cml_follower
XFLN LN FLN VCFL VBT GND cml_follower
XG FSP FSN FLP FLN GP GN CM VBG BS0 BL0 BS1 BL1 BS2 BL2 GND cml_gilbert
RCM VCC CM GND rppd w=2u l=1.365u m=1
RCO VCC VCO GND rppd w=2u l=1.66u m=1
XOP GP OUTP VCO VBO GND cml_outfollower
XON GN OUTN VCO VBO GND cml_outfollower
XC0 C0 VDDL VCC BS0 BL0 GND cml_code
XC1 C1 VDDL VCC BS1 BL1 GND cml_code
XC2 C2 VDDL VCC BS2 BL2 GND cml_code
.ENDS
