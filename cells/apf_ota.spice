* apf_ota: symmetrical current-mirror OTA slices built of unit cells

* UNIT CELL
* One unit carries 1.78 uA in each pair device at tt. Every tail and output
* source sits behind the same PMOS switch at the same current density (3.55 uA),
* so each unit sees the same drop whether its group has a code bit or not.
.subckt apf_ota_body vdd vss d1 d2 tail outp outn cmc vtail enb
* switches, 2.4 mV at 3.55 uA
XSWT st enb vdd vdd sky130_fd_pr__pfet_01v8 w=4.9 l=0.15 ad=1.42 as=1.42 pd=10.38 ps=10.38
XSWS ss enb vdd vdd sky130_fd_pr__pfet_01v8 w=4.9 l=0.15 ad=1.42 as=1.42 pd=10.38 ps=10.38
* tail, 3.55 uA: 0.73 uA/um as in the vtail reference, gm/ID 6 in the
* pfet_01v8_lvt L = 4 table
XMT tail vtail st vdd sky130_fd_pr__pfet_01v8_lvt w=4.9 l=4 ad=1.42 as=1.42 pd=10.38 ps=10.38

* DEGENERATED MIRRORS
* 1:1 at 0.71 uA/um, gm/ID 21 in the nfet_01v8_lvt L = 0.5 table. Weak
* inversion keeps the diode low, so the 0.14 V on Rs still leaves the pair its
* drain headroom at ff_hot. Rs of 79 kOhm gives gm Rs 2.9 at tt and 2.6 at
* ff_hot with the poly low: the 4.9 mV threshold mismatch of these gates counts
* 1 + gm Rs times less, and their channel noise gives way to that of Rs. Wider
* gates would load out through the drains of OTA2's 27 units.
XM3 d1 d1 s1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
XM4 d2 d2 s2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
XM5 outp d1 s5 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
XM6 outn d2 s6 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
XR3 s1 vss vss sky130_fd_pr__res_high_po w=0.35 l=80
XR4 s2 vss vss sky130_fd_pr__res_high_po w=0.35 l=80
XR5 s5 vss vss sky130_fd_pr__res_high_po w=0.35 l=80
XR6 s6 vss vss sky130_fd_pr__res_high_po w=0.35 l=80

* output sources, gm/ID 3 in the pfet_01v8_lvt L = 4 table; lvt to keep
* headroom at ss_cold; gate from the CM loop. The CM loop's copy is 0.42/4 at
* 1.45 uA, so the ratio 1.2 is taken by L at the copy's width: a wider
* source would carry a narrow-width threshold shift that moves with the corner.
XM7 outn cmc ss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM8 outp cmc ss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt apf_ota_unit vdd vss inp inn outp outn cmc vtail enb
* input pair at 0.51 uA/um, gm/ID 11 in the pfet_01v8_lvt L = 1 table
XM1 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
XM2 d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
XB vdd vss d1 d2 tail outp outn cmc vtail enb apf_ota_body
.ends

* LAGGED UNIT
* The same unit with MIM from each mirror diode node to vss. It delays the b
* path (OTA1 and OTA2's two b slices) against the direct slice by about the
* lag that the out pole adds at 10 MHz, which holds the gain there up. The
* direct slice stays plain, since the same lag in every unit cancels.
.subckt apf_ota_unit_lag vdd vss inp inn outp outn cmc vtail enb
XM1 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
XM2 d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
XB vdd vss d1 d2 tail outp outn cmc vtail enb apf_ota_body
XCD1 d1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=3
XCD2 d2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=3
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

* LAGGED SLICE
.subckt apf_ota_slice_lag vdd vss inp inn outp outn cmc vtail enb0 enb1 enb2
* weight 2, always on
XU0 vdd vss inp inn outp outn cmc vtail vss apf_ota_unit_lag
XU1 vdd vss inp inn outp outn cmc vtail vss apf_ota_unit_lag
* weight 1
XU2 vdd vss inp inn outp outn cmc vtail enb0 apf_ota_unit_lag
* weight 2
XU3 vdd vss inp inn outp outn cmc vtail enb1 apf_ota_unit_lag
XU4 vdd vss inp inn outp outn cmc vtail enb1 apf_ota_unit_lag
* weight 4
XU5 vdd vss inp inn outp outn cmc vtail enb2 apf_ota_unit_lag
XU6 vdd vss inp inn outp outn cmc vtail enb2 apf_ota_unit_lag
XU7 vdd vss inp inn outp outn cmc vtail enb2 apf_ota_unit_lag
XU8 vdd vss inp inn outp outn cmc vtail enb2 apf_ota_unit_lag
.ends

* OTA1: one slice on the input, drives R3 and C
.subckt apf_ota1 vdd vss inp inn outp outn cmc vtail enb0 enb1 enb2
XS0 vdd vss inp inn outp outn cmc vtail enb0 enb1 enb2 apf_ota_slice_lag
.ends

* OTA2: two slices on b and one slice on the input with its leads crossed
.subckt apf_ota3 vdd vss inp inn hp hn outp outn cmc vtail enb0 enb1 enb2
XS0 vdd vss hp hn outp outn cmc vtail enb0 enb1 enb2 apf_ota_slice_lag
XS1 vdd vss hp hn outp outn cmc vtail enb0 enb1 enb2 apf_ota_slice_lag
XS2 vdd vss inn inp outp outn cmc vtail enb0 enb1 enb2 apf_ota_slice
.ends
