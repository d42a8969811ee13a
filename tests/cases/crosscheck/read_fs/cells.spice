* The cells of bench read
* gc2t_array, extracted by Magic
.subckt gc2t_array WWL0 WWL1 WWL2 WWL3 RWL0 RWL1 RWL2 RWL3 WBL0 WBL1 WBL2 WBL3 RBL0 RBL1 RBL2 RBL3 VDD VSS
X0 WBL1 WWL3 x10_x11_sn VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
X1 RWL1 x01_x10_sn RBL2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.1218 ps=1 w=0.42 l=0.25
X2 RBL0 x00_x00_sn RWL0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1 as=0.1113 ps=1.37 w=0.42 l=0.25
X3 WBL0 WWL3 x10_x10_sn VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
X4 RBL0 x10_x00_sn RWL2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1 as=0.1113 ps=1.37 w=0.42 l=0.25
X5 RBL2 x11_x00_sn RWL2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1 as=0.1113 ps=1.37 w=0.42 l=0.25
X6 RBL3 x11_x01_sn RWL2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1 as=0.1113 ps=1.37 w=0.42 l=0.25
X7 x11_x01_sn WWL2 WBL3 VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
X8 WBL0 WWL1 x00_x10_sn VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
X9 x10_x01_sn WWL2 WBL1 VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
X10 RWL1 x00_x10_sn RBL0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.1218 ps=1 w=0.42 l=0.25
X11 RBL1 x00_x01_sn RWL0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1 as=0.1113 ps=1.37 w=0.42 l=0.25
X12 RWL3 x10_x10_sn RBL0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.1218 ps=1 w=0.42 l=0.25
X13 RWL3 x11_x10_sn RBL2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.1218 ps=1 w=0.42 l=0.25
X14 RWL3 x11_x11_sn RBL3 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.1218 ps=1 w=0.42 l=0.25
X15 x00_x00_sn WWL0 WBL0 VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
X16 WBL2 WWL1 x01_x10_sn VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
X17 x01_x01_sn WWL0 WBL3 VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
X18 RWL1 x00_x11_sn RBL1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.1218 ps=1 w=0.42 l=0.25
X19 RBL3 x01_x01_sn RWL0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1 as=0.1113 ps=1.37 w=0.42 l=0.25
X20 RBL1 x10_x01_sn RWL2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1 as=0.1113 ps=1.37 w=0.42 l=0.25
X21 x10_x00_sn WWL2 WBL0 VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
X22 RWL1 x01_x11_sn RBL3 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.1218 ps=1 w=0.42 l=0.25
X23 RWL3 x10_x11_sn RBL1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.1218 ps=1 w=0.42 l=0.25
X24 WBL2 WWL3 x11_x10_sn VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
X25 WBL3 WWL1 x01_x11_sn VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
X26 WBL3 WWL3 x11_x11_sn VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
X27 WBL1 WWL1 x00_x11_sn VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
X28 RBL2 x01_x00_sn RWL0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1 as=0.1113 ps=1.37 w=0.42 l=0.25
X29 x11_x00_sn WWL2 WBL2 VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
X30 x00_x01_sn WWL0 WBL1 VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
X31 x01_x00_sn WWL0 WBL2 VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
Cw0 RBL0 RBL1 9.88e-18
Cw1 RBL0 RWL0 7.59e-17
Cw2 RBL0 RWL1 7.59e-17
Cw3 RBL0 RWL2 7.59e-17
Cw4 RBL0 RWL3 7.59e-17
Cw5 RBL0 VDD 1.3952e-16
Cw6 RBL0 VSS 4.5222e-16
Cw7 RBL0 WBL0 3.3825e-16
Cw8 RBL0 WWL0 2.919e-17
Cw9 RBL0 WWL1 3.179e-17
Cw10 RBL0 WWL2 3.171e-17
Cw11 RBL0 WWL3 3.162e-17
Cw12 RBL0 x00_x00_sn 1.012e-17
Cw13 RBL0 x00_x10_sn 1.012e-17
Cw14 RBL0 x10_x00_sn 1.012e-17
Cw15 RBL0 x10_x10_sn 1.012e-17
Cw16 RBL1 RBL2 4.7926e-16
Cw17 RBL1 RWL0 8.439e-17
Cw18 RBL1 RWL1 8.543e-17
Cw19 RBL1 RWL2 8.52e-17
Cw20 RBL1 RWL3 8.543e-17
Cw21 RBL1 VDD 1.5198e-16
Cw22 RBL1 VSS 1.6576e-16
Cw23 RBL1 WBL1 3.4079e-16
Cw24 RBL1 WWL0 1.018e-17
Cw25 RBL1 WWL1 1.073e-17
Cw26 RBL1 WWL2 1.073e-17
Cw27 RBL1 WWL3 1.047e-17
Cw28 RBL1 x00_x01_sn 1.012e-17
Cw29 RBL1 x00_x11_sn 1.012e-17
Cw30 RBL1 x10_x01_sn 1.012e-17
Cw31 RBL1 x10_x11_sn 1.012e-17
Cw32 RBL2 RBL3 9.88e-18
Cw33 RBL2 RWL0 7.921e-17
Cw34 RBL2 RWL1 7.921e-17
Cw35 RBL2 RWL2 7.921e-17
Cw36 RBL2 RWL3 7.921e-17
Cw37 RBL2 VDD 1.4609e-16
Cw38 RBL2 VSS 1.5682e-16
Cw39 RBL2 WBL2 3.3825e-16
Cw40 RBL2 WWL0 3.015e-17
Cw41 RBL2 WWL1 3.275e-17
Cw42 RBL2 WWL2 3.267e-17
Cw43 RBL2 WWL3 3.258e-17
Cw44 RBL2 x01_x00_sn 1.012e-17
Cw45 RBL2 x01_x10_sn 1.012e-17
Cw46 RBL2 x11_x00_sn 1.012e-17
Cw47 RBL2 x11_x10_sn 1.012e-17
Cw48 RBL3 RWL0 8.107e-17
Cw49 RBL3 RWL1 8.212e-17
Cw50 RBL3 RWL2 8.188e-17
Cw51 RBL3 RWL3 8.212e-17
Cw52 RBL3 VDD 1.454e-16
Cw53 RBL3 VSS 4.6146e-16
Cw54 RBL3 WBL3 3.4079e-16
Cw55 RBL3 WWL0 7.26e-18
Cw56 RBL3 WWL1 7.81e-18
Cw57 RBL3 WWL2 7.81e-18
Cw58 RBL3 WWL3 7.55e-18
Cw59 RBL3 x01_x01_sn 1.012e-17
Cw60 RBL3 x01_x11_sn 1.012e-17
Cw61 RBL3 x11_x01_sn 1.012e-17
Cw62 RBL3 x11_x11_sn 1.012e-17
Cw63 RWL0 RWL1 2.1591e-16
Cw64 RWL0 VDD 8.017e-17
Cw65 RWL0 VSS 3.0813e-16
Cw66 RWL0 WBL0 6.48e-17
Cw67 RWL0 WBL1 6.48e-17
Cw68 RWL0 WBL2 6.48e-17
Cw69 RWL0 WBL3 6.48e-17
Cw70 RWL0 WWL0 1.7814e-16
Cw71 RWL0 WWL1 2.29e-18
Cw72 RWL0 x00_x00_sn 6.403e-17
Cw73 RWL0 x00_x01_sn 6.518e-17
Cw74 RWL0 x00_x10_sn 2.34e-18
Cw75 RWL0 x00_x11_sn 2.34e-18
Cw76 RWL0 x01_x00_sn 6.518e-17
Cw77 RWL0 x01_x01_sn 6.403e-17
Cw78 RWL0 x01_x10_sn 2.34e-18
Cw79 RWL0 x01_x11_sn 2.34e-18
Cw80 RWL1 VDD 3.1901e-16
Cw81 RWL1 VSS 1.2514e-16
Cw82 RWL1 WBL0 6.48e-17
Cw83 RWL1 WBL1 6.48e-17
Cw84 RWL1 WBL2 6.48e-17
Cw85 RWL1 WBL3 6.48e-17
Cw86 RWL1 WWL0 2.29e-18
Cw87 RWL1 WWL1 1.7814e-16
Cw88 RWL1 x00_x00_sn 2.34e-18
Cw89 RWL1 x00_x01_sn 2.34e-18
Cw90 RWL1 x00_x10_sn 6.403e-17
Cw91 RWL1 x00_x11_sn 6.518e-17
Cw92 RWL1 x01_x00_sn 2.34e-18
Cw93 RWL1 x01_x01_sn 2.34e-18
Cw94 RWL1 x01_x10_sn 6.518e-17
Cw95 RWL1 x01_x11_sn 6.403e-17
Cw96 RWL2 RWL3 2.1591e-16
Cw97 RWL2 VDD 8.39e-17
Cw98 RWL2 VSS 3.5383e-16
Cw99 RWL2 WBL0 6.48e-17
Cw100 RWL2 WBL1 6.48e-17
Cw101 RWL2 WBL2 6.48e-17
Cw102 RWL2 WBL3 6.48e-17
Cw103 RWL2 WWL2 1.7814e-16
Cw104 RWL2 WWL3 2.29e-18
Cw105 RWL2 x10_x00_sn 6.403e-17
Cw106 RWL2 x10_x01_sn 6.518e-17
Cw107 RWL2 x10_x10_sn 2.34e-18
Cw108 RWL2 x10_x11_sn 2.34e-18
Cw109 RWL2 x11_x00_sn 6.518e-17
Cw110 RWL2 x11_x01_sn 6.403e-17
Cw111 RWL2 x11_x10_sn 2.34e-18
Cw112 RWL2 x11_x11_sn 2.34e-18
Cw113 RWL3 VDD 3.192e-16
Cw114 RWL3 VSS 1.2514e-16
Cw115 RWL3 WBL0 6.48e-17
Cw116 RWL3 WBL1 6.48e-17
Cw117 RWL3 WBL2 6.48e-17
Cw118 RWL3 WBL3 6.48e-17
Cw119 RWL3 WWL2 2.29e-18
Cw120 RWL3 WWL3 1.7814e-16
Cw121 RWL3 x10_x00_sn 2.34e-18
Cw122 RWL3 x10_x01_sn 2.34e-18
Cw123 RWL3 x10_x10_sn 6.403e-17
Cw124 RWL3 x10_x11_sn 6.518e-17
Cw125 RWL3 x11_x00_sn 2.34e-18
Cw126 RWL3 x11_x01_sn 2.34e-18
Cw127 RWL3 x11_x10_sn 6.518e-17
Cw128 RWL3 x11_x11_sn 6.403e-17
Cw129 VDD VSS 4.95406e-15
Cw130 VDD WBL0 2.3044e-16
Cw131 VDD WBL1 2.3132e-16
Cw132 VDD WBL2 2.3132e-16
Cw133 VDD WBL3 2.3044e-16
Cw134 VDD WWL0 1.358e-16
Cw135 VDD WWL1 2.5828e-16
Cw136 VDD WWL2 1.6922e-16
Cw137 VDD WWL3 2.548e-16
Cw138 VDD x00_x00_sn 6.954e-17
Cw139 VDD x00_x01_sn 6.954e-17
Cw140 VDD x00_x10_sn 7.426e-17
Cw141 VDD x00_x11_sn 7.426e-17
Cw142 VDD x01_x00_sn 6.954e-17
Cw143 VDD x01_x01_sn 6.954e-17
Cw144 VDD x01_x10_sn 7.426e-17
Cw145 VDD x01_x11_sn 7.426e-17
Cw146 VDD x10_x00_sn 7.308e-17
Cw147 VDD x10_x01_sn 7.308e-17
Cw148 VDD x10_x10_sn 7.362e-17
Cw149 VDD x10_x11_sn 7.362e-17
Cw150 VDD x11_x00_sn 7.308e-17
Cw151 VDD x11_x01_sn 7.308e-17
Cw152 VDD x11_x10_sn 7.362e-17
Cw153 VDD x11_x11_sn 7.362e-17
Cw154 VSS WBL0 1.9983e-16
Cw155 VSS WBL1 1.9223e-16
Cw156 VSS WBL2 1.8464e-16
Cw157 VSS WBL3 2.3076e-16
Cw158 VSS WWL0 7.4988e-16
Cw159 VSS WWL1 6.5078e-16
Cw160 VSS WWL2 7.3934e-16
Cw161 VSS WWL3 7.1316e-16
Cw162 VSS x00_x00_sn 1.0797e-16
Cw163 VSS x00_x01_sn 9.164e-17
Cw164 VSS x00_x10_sn 9.604e-17
Cw165 VSS x00_x11_sn 7.971e-17
Cw166 VSS x01_x00_sn 9.164e-17
Cw167 VSS x01_x01_sn 1.0797e-16
Cw168 VSS x01_x10_sn 7.971e-17
Cw169 VSS x01_x11_sn 9.604e-17
Cw170 VSS x10_x00_sn 9.701e-17
Cw171 VSS x10_x01_sn 8.068e-17
Cw172 VSS x10_x10_sn 1.0662e-16
Cw173 VSS x10_x11_sn 9.028e-17
Cw174 VSS x11_x00_sn 8.068e-17
Cw175 VSS x11_x01_sn 9.701e-17
Cw176 VSS x11_x10_sn 9.028e-17
Cw177 VSS x11_x11_sn 1.0662e-16
Cw178 WBL0 WBL1 6.7424e-16
Cw179 WBL0 WWL0 2.396e-17
Cw180 WBL0 WWL1 2.396e-17
Cw181 WBL0 WWL2 2.396e-17
Cw182 WBL0 WWL3 2.396e-17
Cw183 WBL0 x00_x00_sn 2.492e-17
Cw184 WBL0 x00_x10_sn 2.499e-17
Cw185 WBL0 x10_x00_sn 2.499e-17
Cw186 WBL0 x10_x10_sn 2.492e-17
Cw187 WBL1 WBL2 1.13e-17
Cw188 WBL1 WWL0 1.884e-17
Cw189 WBL1 WWL1 1.884e-17
Cw190 WBL1 WWL2 1.884e-17
Cw191 WBL1 WWL3 1.884e-17
Cw192 WBL1 x00_x01_sn 2.492e-17
Cw193 WBL1 x00_x11_sn 2.499e-17
Cw194 WBL1 x10_x01_sn 2.499e-17
Cw195 WBL1 x10_x11_sn 2.492e-17
Cw196 WBL2 WBL3 6.7424e-16
Cw197 WBL2 WWL0 2.375e-17
Cw198 WBL2 WWL1 2.375e-17
Cw199 WBL2 WWL2 2.375e-17
Cw200 WBL2 WWL3 2.375e-17
Cw201 WBL2 x01_x00_sn 2.492e-17
Cw202 WBL2 x01_x10_sn 2.499e-17
Cw203 WBL2 x11_x00_sn 2.499e-17
Cw204 WBL2 x11_x10_sn 2.492e-17
Cw205 WBL3 WWL0 1.313e-17
Cw206 WBL3 WWL1 1.313e-17
Cw207 WBL3 WWL2 1.313e-17
Cw208 WBL3 WWL3 1.313e-17
Cw209 WBL3 x01_x01_sn 2.492e-17
Cw210 WBL3 x01_x11_sn 2.499e-17
Cw211 WBL3 x11_x01_sn 2.499e-17
Cw212 WBL3 x11_x11_sn 2.492e-17
Cw213 WWL0 WWL1 3.436e-17
Cw214 WWL0 x00_x00_sn 5.361e-17
Cw215 WWL0 x00_x01_sn 5.361e-17
Cw216 WWL0 x01_x00_sn 5.361e-17
Cw217 WWL0 x01_x01_sn 5.361e-17
Cw218 WWL1 WWL2 5.811e-17
Cw219 WWL1 x00_x10_sn 5.361e-17
Cw220 WWL1 x00_x11_sn 5.361e-17
Cw221 WWL1 x01_x10_sn 5.361e-17
Cw222 WWL1 x01_x11_sn 5.361e-17
Cw223 WWL2 WWL3 3.436e-17
Cw224 WWL2 x10_x00_sn 5.361e-17
Cw225 WWL2 x10_x01_sn 5.361e-17
Cw226 WWL2 x11_x00_sn 5.361e-17
Cw227 WWL2 x11_x01_sn 5.361e-17
Cw228 WWL3 x10_x10_sn 5.361e-17
Cw229 WWL3 x10_x11_sn 5.361e-17
Cw230 WWL3 x11_x10_sn 5.361e-17
Cw231 WWL3 x11_x11_sn 5.361e-17
Cw232 x00_x00_sn x00_x01_sn 1.579e-17
Cw233 x00_x00_sn x00_x10_sn 1.384e-17
Cw234 x00_x01_sn x00_x11_sn 1.384e-17
Cw235 x00_x01_sn x01_x00_sn 2.472e-17
Cw236 x00_x10_sn x00_x11_sn 1.579e-17
Cw237 x00_x10_sn x10_x00_sn 6.79e-18
Cw238 x00_x11_sn x01_x10_sn 2.472e-17
Cw239 x00_x11_sn x10_x01_sn 6.79e-18
Cw240 x01_x00_sn x01_x01_sn 1.579e-17
Cw241 x01_x00_sn x01_x10_sn 1.384e-17
Cw242 x01_x01_sn x01_x11_sn 1.384e-17
Cw243 x01_x10_sn x01_x11_sn 1.579e-17
Cw244 x01_x10_sn x11_x00_sn 6.79e-18
Cw245 x01_x11_sn x11_x01_sn 6.79e-18
Cw246 x10_x00_sn x10_x01_sn 1.579e-17
Cw247 x10_x00_sn x10_x10_sn 1.384e-17
Cw248 x10_x01_sn x10_x11_sn 1.384e-17
Cw249 x10_x01_sn x11_x00_sn 2.472e-17
Cw250 x10_x10_sn x10_x11_sn 1.579e-17
Cw251 x10_x11_sn x11_x10_sn 2.472e-17
Cw252 x11_x00_sn x11_x01_sn 1.579e-17
Cw253 x11_x00_sn x11_x10_sn 1.384e-17
Cw254 x11_x01_sn x11_x11_sn 1.384e-17
Cw255 x11_x10_sn x11_x11_sn 1.579e-17
.ends gc2t_array
