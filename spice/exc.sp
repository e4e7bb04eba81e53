* exc: sensor excitation drivers, VSS to VREF, break-before-make
.subckt exc EXL EXL_N EXCP EXCN VDD VSS VREF

* EXCP gate drivers
* Each gate driver is fast in the direction that turns its output device off and slow in the
* direction that turns it on, so the two output devices never conduct together. The fast devices
* are sized for the few fF of their gate net, since 1 and 2 um ones threw the Newton iterates of
* that net beyond the rails at each EXL edge.
XM1 gp_p EXL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u ; turns the PMOS off fast
XM2 gp_p EXL VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; turns it on about 1 ns later
XM3 gn_p EXL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; turns the NMOS off fast
XM4 gn_p EXL VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* EXCP output
XM5 EXCP gp_p VREF VREF sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; small, so the bridge charge arrives over 16 to 19 ns, which the first OTA can follow
XM6 EXCP gn_p VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* EXCN, the same from EXL_N
XM7 gp_n EXL_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM8 gp_n EXL_N VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM9 gn_n EXL_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM10 gn_n EXL_N VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM11 EXCN gp_n VREF VREF sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM12 EXCN gn_n VSS VSS sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* wire loads
XW1 gp_p VSS cparasitic c=3f
XW2 gn_p VSS cparasitic c=3f
XW3 gp_n VSS cparasitic c=3f
XW4 gn_n VSS cparasitic c=3f
.ends exc
