* kg_cmrep: output common-mode replica of kedgegain.
* OUT = VDD - R_L (I_Mc + I_cm). With currents fixed by IBIAS, OUT would follow VDD and the sheet
* resistance (0.72 V at fs_hot, 1.29 V at ff_hot in the func bench before this cell). Here I_cm is made so that OUT sits at VDD/2:
* a replica load R_rep = 2 R_L (216 string units) from VDD to node rep carries I_Mc/2 (two NMOS
* units on vbn, the copy of Mc's current) and the replica sink Mrep; an amplifier drives Mrep's
* gate vrepo until rep = vmid = VDD/2. The I_cm sinks of kg_bias (twice Mrep, same units, same
* cascode, drains near VDD/2) share that gate, so R_L (I_Mc + I_cm) = VDD/2 on each output.
* The loop is local (no output node in it); its break pair vrepo/vrep is brought out by the core.
* Ports: VDD VSS | vbn (NMOS 2/8 unit gate) | vbn2 (long-unit gate, also the cascode gate) |
*   vrepo (amplifier output) | vrep (Mrep gate, the I_cm gate line)
.subckt kg_cmrep VDD VSS vbn vbn2 vrepo vrep
* vmid = VDD/2: two identical pfet_01v8_lvt diodes 0.42/20 in series, each in its own n-well tied
*   to its source (no body effect), so each takes half of VDD; they carry about 0.09 uA at tt (gm/ID ~ 5,
*   strong inversion), and the amplifier's gate draws nothing. V_T mismatch moves vmid by half the difference.
XPm1 vmid vmid VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPm2 VSS VSS vmid vmid sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* R_rep: 216 units of the string's unit (2 R_L), so the replica tracks R_L over process and temperature.
XRR001 VDD nr001 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR002 nr001 nr002 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR003 nr002 nr003 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR004 nr003 nr004 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR005 nr004 nr005 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR006 nr005 nr006 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR007 nr006 nr007 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR008 nr007 nr008 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR009 nr008 nr009 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR010 nr009 nr010 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR011 nr010 nr011 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR012 nr011 nr012 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR013 nr012 nr013 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR014 nr013 nr014 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR015 nr014 nr015 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR016 nr015 nr016 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR017 nr016 nr017 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR018 nr017 nr018 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR019 nr018 nr019 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR020 nr019 nr020 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR021 nr020 nr021 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR022 nr021 nr022 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR023 nr022 nr023 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR024 nr023 nr024 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR025 nr024 nr025 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR026 nr025 nr026 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR027 nr026 nr027 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR028 nr027 nr028 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR029 nr028 nr029 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR030 nr029 nr030 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR031 nr030 nr031 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR032 nr031 nr032 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR033 nr032 nr033 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR034 nr033 nr034 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR035 nr034 nr035 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR036 nr035 nr036 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR037 nr036 nr037 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR038 nr037 nr038 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR039 nr038 nr039 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR040 nr039 nr040 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR041 nr040 nr041 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR042 nr041 nr042 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR043 nr042 nr043 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR044 nr043 nr044 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR045 nr044 nr045 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR046 nr045 nr046 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR047 nr046 nr047 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR048 nr047 nr048 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR049 nr048 nr049 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR050 nr049 nr050 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR051 nr050 nr051 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR052 nr051 nr052 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR053 nr052 nr053 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR054 nr053 nr054 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR055 nr054 nr055 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR056 nr055 nr056 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR057 nr056 nr057 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR058 nr057 nr058 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR059 nr058 nr059 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR060 nr059 nr060 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR061 nr060 nr061 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR062 nr061 nr062 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR063 nr062 nr063 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR064 nr063 nr064 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR065 nr064 nr065 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR066 nr065 nr066 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR067 nr066 nr067 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR068 nr067 nr068 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR069 nr068 nr069 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR070 nr069 nr070 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR071 nr070 nr071 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR072 nr071 nr072 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR073 nr072 nr073 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR074 nr073 nr074 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR075 nr074 nr075 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR076 nr075 nr076 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR077 nr076 nr077 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR078 nr077 nr078 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR079 nr078 nr079 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR080 nr079 nr080 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR081 nr080 nr081 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR082 nr081 nr082 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR083 nr082 nr083 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR084 nr083 nr084 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR085 nr084 nr085 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR086 nr085 nr086 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR087 nr086 nr087 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR088 nr087 nr088 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR089 nr088 nr089 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR090 nr089 nr090 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR091 nr090 nr091 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR092 nr091 nr092 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR093 nr092 nr093 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR094 nr093 nr094 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR095 nr094 nr095 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR096 nr095 nr096 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR097 nr096 nr097 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR098 nr097 nr098 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR099 nr098 nr099 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR100 nr099 nr100 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR101 nr100 nr101 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR102 nr101 nr102 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR103 nr102 nr103 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR104 nr103 nr104 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR105 nr104 nr105 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR106 nr105 nr106 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR107 nr106 nr107 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR108 nr107 nr108 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR109 nr108 nr109 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR110 nr109 nr110 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR111 nr110 nr111 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR112 nr111 nr112 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR113 nr112 nr113 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR114 nr113 nr114 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR115 nr114 nr115 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR116 nr115 nr116 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR117 nr116 nr117 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR118 nr117 nr118 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR119 nr118 nr119 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR120 nr119 nr120 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR121 nr120 nr121 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR122 nr121 nr122 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR123 nr122 nr123 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR124 nr123 nr124 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR125 nr124 nr125 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR126 nr125 nr126 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR127 nr126 nr127 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR128 nr127 nr128 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR129 nr128 nr129 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR130 nr129 nr130 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR131 nr130 nr131 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR132 nr131 nr132 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR133 nr132 nr133 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR134 nr133 nr134 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR135 nr134 nr135 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR136 nr135 nr136 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR137 nr136 nr137 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR138 nr137 nr138 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR139 nr138 nr139 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR140 nr139 nr140 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR141 nr140 nr141 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR142 nr141 nr142 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR143 nr142 nr143 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR144 nr143 nr144 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR145 nr144 nr145 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR146 nr145 nr146 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR147 nr146 nr147 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR148 nr147 nr148 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR149 nr148 nr149 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR150 nr149 nr150 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR151 nr150 nr151 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR152 nr151 nr152 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR153 nr152 nr153 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR154 nr153 nr154 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR155 nr154 nr155 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR156 nr155 nr156 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR157 nr156 nr157 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR158 nr157 nr158 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR159 nr158 nr159 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR160 nr159 nr160 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR161 nr160 nr161 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR162 nr161 nr162 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR163 nr162 nr163 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR164 nr163 nr164 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR165 nr164 nr165 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR166 nr165 nr166 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR167 nr166 nr167 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR168 nr167 nr168 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR169 nr168 nr169 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR170 nr169 nr170 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR171 nr170 nr171 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR172 nr171 nr172 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR173 nr172 nr173 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR174 nr173 nr174 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR175 nr174 nr175 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR176 nr175 nr176 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR177 nr176 nr177 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR178 nr177 nr178 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR179 nr178 nr179 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR180 nr179 nr180 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR181 nr180 nr181 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR182 nr181 nr182 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR183 nr182 nr183 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR184 nr183 nr184 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR185 nr184 nr185 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR186 nr185 nr186 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR187 nr186 nr187 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR188 nr187 nr188 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR189 nr188 nr189 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR190 nr189 nr190 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR191 nr190 nr191 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR192 nr191 nr192 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR193 nr192 nr193 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR194 nr193 nr194 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR195 nr194 nr195 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR196 nr195 nr196 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR197 nr196 nr197 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR198 nr197 nr198 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR199 nr198 nr199 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR200 nr199 nr200 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR201 nr200 nr201 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR202 nr201 nr202 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR203 nr202 nr203 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR204 nr203 nr204 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR205 nr204 nr205 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR206 nr205 nr206 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR207 nr206 nr207 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR208 nr207 nr208 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR209 nr208 nr209 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR210 nr209 nr210 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR211 nr210 nr211 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR212 nr211 nr212 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR213 nr212 nr213 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR214 nr213 nr214 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR215 nr214 nr215 VSS sky130_fd_pr__res_high_po_1p41 l=6.835
XRR216 nr215 rep VSS sky130_fd_pr__res_high_po_1p41 l=6.835
* I_Mc/2: two NMOS units 2/8 on vbn (0.5 uA each), the replica of Mc's 2 uA at half scale, under
*   nfet_01v8_lvt 4/1 cascodes on vbn2, so their V_DS (~0.42 V) is nearer the vbn diode's (~0.66 V) than
*   rep (0.9 V) would be; uncascoded they ran 5 % high and lifted OUT by 20 mV.
XNmc1 qm vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNmc2 qm vbn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNmcc1 rep vbn2 qm VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNmcc2 rep vbn2 qm VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Mrep: two long units 0.7/20 (the I_cm unit) under nfet_01v8_lvt 4/1 cascodes on vbn2, as in the
*   I_cm sinks: same V_DS at rep = VDD/2 as at OUT, so the 2:1 copy holds.
XNr1 qr vrep VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XNr2 qr vrep VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
XNrc1 rep vbn2 qr VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNrc2 rep vbn2 qr VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Amplifier: nfet_01v8_lvt pair 4/4 (inputs near VDD/2, 0.25 uA each, weak inversion), PMOS
*   unit mirror load, tail one long unit 0.7/20 on vbn2 (0.5 uA). rep on the gate whose drain is
*   the mirror's diode: rep above vmid raises vrepo, Mrep pulls harder, rep falls.
XNa1 dm1 rep ta VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNa2 vrepo vmid ta VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPa1 dm1 dm1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPa2 vrepo dm1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNt ta vbn2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=20 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98
* Cr: MIM 30 x 30 um (about 1.9 pF) on vrep beside the ten long gates (about 1.2 pF): the dominant
*   pole of the replica loop, well below the rep node's (R_rep with its junctions).
XCr vrep VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* estimated wire loads
Cw_rep rep VSS 10f
Cw_vmid vmid VSS 5f
Cw_vrep vrep VSS 30f
Cw_dm1 dm1 VSS 3f
Cw_ta ta VSS 3f
.ends kg_cmrep
