* apf_bias: reference mirror, unit-tail reference and code buffers

.subckt apf_bias_inv vdd vss a y
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt apf_bias vdd vss iref code0 code1 code2 vtail enb0 enb1 enb2
* iref diode, 10 uA at 2.5 uA/um
XNR iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit-tail reference through the same switch as every unit tail: 2.9 uA at
* tt, below 3.25 uA by W because its drain sits lower than the iref diode's
XNT vtail iref vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.38 as=0.38 pd=3.18 ps=3.18
XSW st vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR vtail vtail st vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* code buffers, active-low group enables
XI0A vdd vss code0 c0a apf_bias_inv
XI0B vdd vss c0a c0b apf_bias_inv
XI0C vdd vss c0b enb0 apf_bias_inv
XI1A vdd vss code1 c1a apf_bias_inv
XI1B vdd vss c1a c1b apf_bias_inv
XI1C vdd vss c1b enb1 apf_bias_inv
XI2A vdd vss code2 c2a apf_bias_inv
XI2B vdd vss c2a c2b apf_bias_inv
XI2C vdd vss c2b enb2 apf_bias_inv
.ends
