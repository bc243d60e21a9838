* trial netlist of this study, the cell before its second stage was auto-zeroed, with N2 on Y
* ct_comparator_low: written by kealdosizer.netlist from kealdosizer.sizing.comparator
.subckt ct_comparator_low_half VIN VSS IN REF VBP R ON AZ ARM Z
XIZN AZN AZ VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIZP AZN AZ VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XIAN ARMN ARM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIAP ARMN ARM VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XRN P ARMN REF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XRP P ARM REF VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XIN P ARM IN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIP P ARMN IN VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
XC1 P XN sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XC2 P XP sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
XS1N XN AZ M VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XS1P XN AZN M VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XS2N M AZ Y VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XS2P M AZN Y VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XS3N M AZN R VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XS3P M AZ R VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XT1N XP AZ MP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XT1P XP AZN MP VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XT2N MP AZ VBP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XT2P MP AZN VBP VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XF FS ON VSS VSS sky130_fd_pr__nfet_01v8 W=3.04 L=0.15
XN1 Y XN FS VSS sky130_fd_pr__nfet_01v8 W=0.76 L=0.15
XP1 Y XP VIN VIN sky130_fd_pr__pfet_01v8 W=0.46 L=0.15 m=4
XN2 Z Y FS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP2 Z VBP VIN VIN sky130_fd_pr__pfet_01v8 W=0.46 L=0.15 m=3
.ends ct_comparator_low_half
.subckt ct_comparator_low VIN VSS VOUT REF IBIAS ONA AZA ARMA ENA ONB AZB ARMB ENB OUT OUTB
XPI0 IBIAS IBIAS PI_1 VIN sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1
XPI1 PI_1 IBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1
XPT0 RT IBIAS PT_1 VIN sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 m=4
XPT1 PT_1 IBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1 m=4
XNT0 RT RT NT_1 VSS sky130_fd_pr__nfet_01v8 W=0.59 L=1
XNT1 NT_1 RT VSS VSS sky130_fd_pr__nfet_01v8 W=0.59 L=1
XPR R VBP VIN VIN sky130_fd_pr__pfet_01v8 W=0.46 L=0.15
XNR0 R R NR_1 VSS sky130_fd_pr__nfet_01v8 W=0.59 L=1
XNR1 NR_1 R VSS VSS sky130_fd_pr__nfet_01v8 W=0.59 L=1
XNQ0 Q R NQ_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XNQ1 NQ_1 R NQ_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XNQ2 NQ_2 R NQ_3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XNQ3 NQ_3 R VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XPQ0 Q Q PQ_1 VIN sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1
XPQ1 PQ_1 Q VIN VIN sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1
XNV0 VBP RT NV_1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XNV1 NV_1 RT NV_2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XNV2 NV_2 RT NV_3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XNV3 NV_3 RT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1
XPV0 VBP Q PV_1 VIN sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1
XPV1 PV_1 Q VIN VIN sky130_fd_pr__pfet_01v8_lvt W=0.84 L=1
XDEC VIN VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt W=10 L=10 m=1
XA VIN VSS VOUT REF VBP R ONA AZA ARMA ZA ct_comparator_low_half
XB VIN VSS VOUT REF VBP R ONB AZB ARMB ZB ct_comparator_low_half
XIEAN ENAN ENA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIEAP ENAN ENA VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XIEBN ENBN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIEBP ENBN ENB VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XO1 OUT ZA OM VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XO2 OUT ENAN OM VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XO3 OM ZB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XO4 OM ENBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XO5 OUT ZA OA VIN sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XO6 OA ENAN VIN VIN sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XO7 OUT ZB OB VIN sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XO8 OB ENBN VIN VIN sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XION OUTB OUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XIOP OUTB OUT VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends ct_comparator_low
