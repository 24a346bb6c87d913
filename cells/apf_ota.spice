* apf_ota: symmetrical current-mirror OTA slices built of unit cells

* UNIT CELL
* One unit carries 1.45 uA in each pair device at tt. Every tail and output
* source sits behind the same PMOS switch at the same current density (2.9 uA), so
* each unit sees the same drop whether its group has a code bit or not.
.subckt apf_ota_body vdd vss d1 d2 tail outp outn cmc vtail enb
* switches, 2.4 mV at 2.9 uA
XSWT st enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWS ss enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail, 2.9 uA: 0.73 uA/um, gm/ID 6 in the pfet_01v8_lvt L = 4 table
XMT tail vtail st vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirrors 1:1 at 3.5 uA/um, gm/ID 8 in the nfet_01v8_lvt L = 2 table; lvt so
* that the pair keeps its drain headroom at ff_hot, short for a pole near 150 MHz
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM5 outp d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM6 outn d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output sources at 3.5 uA/um, gm/ID 3 in the pfet_01v8_lvt L = 4 table; lvt to
* keep headroom at ss_cold; gate from the CM loop
XM7 outn cmc ss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM8 outp cmc ss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt apf_ota_unit vdd vss inp inn outp outn cmc vtail enb
* input pair at 0.51 uA/um, gm/ID 11 in the pfet_01v8_lvt L = 1 table
XM1 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XM2 d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.83 as=0.83 pd=6.28 ps=6.28
XB vdd vss d1 d2 tail outp outn cmc vtail enb apf_ota_body
.ends

* SLICE
* Groups of weight 2 (always on), 1, 2 and 4 units. enb0..enb2 are active
* low: a group conducts while its enb is at vss.
.subckt apf_ota_slice vdd vss inp inn outp outn cmc vtail enb0 enb1 enb2
* weight 2, always on
XU0 vdd vss inp inn outp outn cmc vtail vss apf_ota_unit
XU1 vdd vss inp inn outp outn cmc vtail vss apf_ota_unit
* weight 1
XU2 vdd vss inp inn outp outn cmc vtail enb0 apf_ota_unit
* weight 2
XU3 vdd vss inp inn outp outn cmc vtail enb1 apf_ota_unit
XU4 vdd vss inp inn outp outn cmc vtail enb1 apf_ota_unit
* weight 4
XU5 vdd vss inp inn outp outn cmc vtail enb2 apf_ota_unit
XU6 vdd vss inp inn outp outn cmc vtail enb2 apf_ota_unit
XU7 vdd vss inp inn outp outn cmc vtail enb2 apf_ota_unit
XU8 vdd vss inp inn outp outn cmc vtail enb2 apf_ota_unit
.ends

* OTA1: one slice on the input, drives R3 and C
.subckt apf_ota1 vdd vss inp inn outp outn cmc vtail enb0 enb1 enb2
XS0 vdd vss inp inn outp outn cmc vtail enb0 enb1 enb2 apf_ota_slice
.ends

* OTA2: two slices on b and one slice on the input with its leads crossed
.subckt apf_ota3 vdd vss inp inn hp hn outp outn cmc vtail enb0 enb1 enb2
XS0 vdd vss hp hn outp outn cmc vtail enb0 enb1 enb2 apf_ota_slice
XS1 vdd vss hp hn outp outn cmc vtail enb0 enb1 enb2 apf_ota_slice
XS2 vdd vss inn inp outp outn cmc vtail enb0 enb1 enb2 apf_ota_slice
.ends
