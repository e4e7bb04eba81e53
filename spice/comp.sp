* comp: StrongARM latch with a set-reset latch holding the decision
.subckt comp INP INN CLK RST_N DEC VDD VSS

* tail and input pair
* RST_N cuts the tail in reset, when both inputs sit at VCM. The latch then stays precharged and
* DEC holds, instead of resolving an exactly balanced input every cycle.
XM1 tail CLK tail_r VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; slow on purpose, the decision is not needed before the late P2 edge
XM2 tail_r RST_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM3 di_p INP tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; gm for a 2 mV decision
XM4 di_n INN tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* cross-coupled pair
XM5 out_p out_n di_p VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM6 out_n out_p di_n VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM7 out_p out_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM8 out_n out_p VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* held high in reset
* With the tail cut, di_p and di_n follow the outputs through the cross-coupled pair, so
* holding the outputs leaves no node of the latch floating.
XM9 out_p RST_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM10 out_n RST_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* precharge while CLK is low
XM11 out_p CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM12 out_n CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM13 di_p CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; clears the last decision from the pair
XM14 di_n CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* output buffers
* Inverters give both latch outputs the same load whatever the held decision,
* which keeps the last decision from biasing the next.
XM15 set out_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM16 set out_p VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM17 clr out_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM18 clr out_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* set-reset latch, DEC = nor(clr, dec_n)
XM19 DEC clr VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM20 DEC dec_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM21 sr_a clr VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XM22 DEC dec_n sr_a VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XM23 dec_n set VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM24 dec_n DEC VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM25 sr_b set VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XM26 dec_n DEC sr_b VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u

* estimated wire loads
XW1 tail VSS cparasitic c=2f
XW2 tail_r VSS cparasitic c=2f
XW3 di_p VSS cparasitic c=2f
XW4 di_n VSS cparasitic c=2f
XW5 out_p VSS cparasitic c=3f
XW6 out_n VSS cparasitic c=3f
XW7 set VSS cparasitic c=2f
XW8 clr VSS cparasitic c=2f
XW9 dec_n VSS cparasitic c=2f
XW10 sr_a VSS cparasitic c=3f ; stack node held against the gate kick of XM22
XW11 sr_b VSS cparasitic c=3f

* edge-rate capacitors, 20 fF as in clkgen
XE1 set VSS cap_cmim w=3.7u l=3.7u
XE2 clr VSS cap_cmim w=3.7u l=3.7u
XE3 dec_n VSS cap_cmim w=3.7u l=3.7u
XE4 DEC VSS cap_cmim w=3.7u l=3.7u
.ends comp
