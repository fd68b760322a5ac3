* chain_dom4_k3 and chain_doe4_k3 written out by hand from the slices, with a stand-in clkdrv3, to try the chain decks in plain ngspice

* two inverters a phase; the slices' own subcircuits are included beside this file
.subckt clkdrv3 D PH1 PH2 PH3 CK1 CK2 CK3 VDD VSS
XMP1A PH1B PH1 VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=1 m=1
XMN1A PH1B PH1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XMP1B CK1 PH1B VDD VDD sg13_lv_pmos w=8.00u l=0.13u ng=4 m=1
XMN1B CK1 PH1B VSS VSS sg13_lv_nmos w=4.00u l=0.13u ng=2 m=1
XMP2A PH2B PH2 VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=1 m=1
XMN2A PH2B PH2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XMP2B CK2 PH2B VDD VDD sg13_lv_pmos w=8.00u l=0.13u ng=4 m=1
XMN2B CK2 PH2B VSS VSS sg13_lv_nmos w=4.00u l=0.13u ng=2 m=1
XMP3A PH3B PH3 VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=1 m=1
XMN3A PH3B PH3 VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XMP3B CK3 PH3B VDD VDD sg13_lv_pmos w=8.00u l=0.13u ng=4 m=1
XMN3B CK3 PH3B VSS VSS sg13_lv_nmos w=4.00u l=0.13u ng=2 m=1
.ends clkdrv3

.subckt chain_dom4_k3 IN OUT PH1 PH2 PH3 VDD VSS
X0 IN CK1 CK2 CK3 VDD VSS tap_end
X1 IN PH1 PH2 PH3 CK1 CK2 CK3 VDD VSS clkdrv3
X2 IN VSS VSS VSS CK2 N1 CK1 CK2 CK3 VDD VSS dom_or4_k3
X3 N1 VSS VSS VSS CK3 N2 CK1 CK2 CK3 VDD VSS dom_or4_k3
X4 N2 VSS VSS VSS CK1 N3 CK1 CK2 CK3 VDD VSS dom_or4_k3
X5 N3 CK1 CK2 CK3 VDD VSS tap_end
X6 N3 VSS VSS VSS CK2 N4 CK1 CK2 CK3 VDD VSS dom_or4_k3
X7 N4 VSS VSS VSS CK3 N5 CK1 CK2 CK3 VDD VSS dom_or4_k3
X8 N5 VSS VSS VSS CK1 N6 CK1 CK2 CK3 VDD VSS dom_or4_k3
X9 N6 CK1 CK2 CK3 VDD VSS tap_end
X10 N6 VSS VSS VSS CK2 N7 CK1 CK2 CK3 VDD VSS dom_or4_k3
X11 N7 VSS VSS VSS CK3 N8 CK1 CK2 CK3 VDD VSS dom_or4_k3
X12 N8 VSS VSS VSS CK1 N9 CK1 CK2 CK3 VDD VSS dom_or4_k3
X13 N9 CK1 CK2 CK3 VDD VSS tap_end
X14 N9 VSS VSS VSS CK2 OUT CK1 CK2 CK3 VDD VSS dom_or4_k3
X15 OUT VSS VSS VSS CK3 N11 CK1 CK2 CK3 VDD VSS dom_or4_k3
X16 N11 CK1 CK2 CK3 VDD VSS tap_end
.ends chain_dom4_k3

.subckt chain_doe4_k3 IN OUT PH1 PH2 PH3 VDD VSS
X0 IN CK1 CK2 CK3 VDD VSS tap_end
X1 IN PH1 PH2 PH3 CK1 CK2 CK3 VDD VSS clkdrv3
X2 IN VSS VSS VSS CK2 N1 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X3 N1 VSS VSS VSS CK3 N2 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X4 N2 VSS VSS VSS CK1 N3 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X5 N3 CK1 CK2 CK3 VDD VSS tap_end
X6 N3 VSS VSS VSS CK2 N4 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X7 N4 VSS VSS VSS CK3 N5 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X8 N5 VSS VSS VSS CK1 N6 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X9 N6 CK1 CK2 CK3 VDD VSS tap_end
X10 N6 VSS VSS VSS CK2 N7 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X11 N7 VSS VSS VSS CK3 N8 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X12 N8 VSS VSS VSS CK1 N9 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X13 N9 CK1 CK2 CK3 VDD VSS tap_end
X14 N9 VSS VSS VSS CK2 OUT CK1 CK2 CK3 VDD VSS doe_nor4_k3
X15 OUT VSS VSS VSS CK3 N11 CK1 CK2 CK3 VDD VSS doe_nor4_k3
X16 N11 CK1 CK2 CK3 VDD VSS tap_end
.ends chain_doe4_k3
