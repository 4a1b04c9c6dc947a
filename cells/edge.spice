* Edge DAC

* The generated code_decoder and dac_array sit beside this file in cells/, and a deck includes all three.

.subckt edge vdd ground iref hg code0 code1 code2 code3 code4 code5 code6 code7 code sense vbamp

* Bias and pedestal
xreference vdd ground iref hg vbp vbc vbamp code reference

* Thermometer decoder
xdecoder code0 code1 code2 code3 code4 code5 code6 code7 on0 on1 on2 on3 on4 on5 on6 on7 on8 on9
+ on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28
+ on29 on30 on31 on32 on33 on34 on35 on36 on37 on38 on39 on40 on41 on42 on43 on44 on45 on46 on47
+ on48 on49 on50 on51 on52 on53 on54 on55 on56 on57 on58 on59 on60 on61 on62 on63 on64 on65 on66
+ on67 on68 on69 on70 on71 on72 on73 on74 on75 on76 on77 on78 on79 on80 on81 on82 on83 on84 on85
+ on86 on87 on88 on89 on90 on91 on92 on93 on94 on95 on96 on97 on98 on99 on100 on101 on102 on103
+ on104 on105 on106 on107 on108 on109 on110 on111 on112 on113 on114 on115 on116 on117 on118 on119
+ on120 on121 on122 on123 on124 on125 on126 on127 on128 on129 on130 on131 on132 on133 on134 on135
+ on136 on137 on138 on139 on140 on141 on142 on143 on144 on145 on146 on147 on148 on149 on150 on151
+ on152 on153 on154 on155 on156 on157 on158 on159 on160 on161 on162 on163 on164 on165 on166 on167
+ on168 on169 on170 on171 on172 on173 on174 on175 on176 on177 on178 on179 on180 on181 on182 on183
+ on184 on185 on186 on187 on188 on189 on190 on191 on192 on193 on194 on195 on196 on197 on198 on199
+ on200 on201 on202 on203 on204 on205 on206 on207 on208 on209 on210 on211 on212 on213 on214 on215
+ on216 on217 on218 on219 on220 on221 on222 on223 on224 on225 on226 on227 on228 on229 on230 on231
+ on232 on233 on234 on235 on236 on237 on238 on239 on240 on241 on242 on243 on244 on245 on246 on247
+ on248 on249 on250 on251 on252 on253 on254 on_n0 on_n1 on_n2 on_n3 on_n4 on_n5 on_n6 on_n7 on_n8
+ on_n9 on_n10 on_n11 on_n12 on_n13 on_n14 on_n15 on_n16 on_n17 on_n18 on_n19 on_n20 on_n21 on_n22
+ on_n23 on_n24 on_n25 on_n26 on_n27 on_n28 on_n29 on_n30 on_n31 on_n32 on_n33 on_n34 on_n35 on_n36
+ on_n37 on_n38 on_n39 on_n40 on_n41 on_n42 on_n43 on_n44 on_n45 on_n46 on_n47 on_n48 on_n49 on_n50
+ on_n51 on_n52 on_n53 on_n54 on_n55 on_n56 on_n57 on_n58 on_n59 on_n60 on_n61 on_n62 on_n63 on_n64
+ on_n65 on_n66 on_n67 on_n68 on_n69 on_n70 on_n71 on_n72 on_n73 on_n74 on_n75 on_n76 on_n77 on_n78
+ on_n79 on_n80 on_n81 on_n82 on_n83 on_n84 on_n85 on_n86 on_n87 on_n88 on_n89 on_n90 on_n91 on_n92
+ on_n93 on_n94 on_n95 on_n96 on_n97 on_n98 on_n99 on_n100 on_n101 on_n102 on_n103 on_n104 on_n105
+ on_n106 on_n107 on_n108 on_n109 on_n110 on_n111 on_n112 on_n113 on_n114 on_n115 on_n116 on_n117
+ on_n118 on_n119 on_n120 on_n121 on_n122 on_n123 on_n124 on_n125 on_n126 on_n127 on_n128 on_n129
+ on_n130 on_n131 on_n132 on_n133 on_n134 on_n135 on_n136 on_n137 on_n138 on_n139 on_n140 on_n141
+ on_n142 on_n143 on_n144 on_n145 on_n146 on_n147 on_n148 on_n149 on_n150 on_n151 on_n152 on_n153
+ on_n154 on_n155 on_n156 on_n157 on_n158 on_n159 on_n160 on_n161 on_n162 on_n163 on_n164 on_n165
+ on_n166 on_n167 on_n168 on_n169 on_n170 on_n171 on_n172 on_n173 on_n174 on_n175 on_n176 on_n177
+ on_n178 on_n179 on_n180 on_n181 on_n182 on_n183 on_n184 on_n185 on_n186 on_n187 on_n188 on_n189
+ on_n190 on_n191 on_n192 on_n193 on_n194 on_n195 on_n196 on_n197 on_n198 on_n199 on_n200 on_n201
+ on_n202 on_n203 on_n204 on_n205 on_n206 on_n207 on_n208 on_n209 on_n210 on_n211 on_n212 on_n213
+ on_n214 on_n215 on_n216 on_n217 on_n218 on_n219 on_n220 on_n221 on_n222 on_n223 on_n224 on_n225
+ on_n226 on_n227 on_n228 on_n229 on_n230 on_n231 on_n232 on_n233 on_n234 on_n235 on_n236 on_n237
+ on_n238 on_n239 on_n240 on_n241 on_n242 on_n243 on_n244 on_n245 on_n246 on_n247 on_n248 on_n249
+ on_n250 on_n251 on_n252 on_n253 on_n254 code_decoder

* Unary array, dump to ground
xarray vdd vbp vbc on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17
+ on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32 on33 on34 on35 on36
+ on37 on38 on39 on40 on41 on42 on43 on44 on45 on46 on47 on48 on49 on50 on51 on52 on53 on54 on55
+ on56 on57 on58 on59 on60 on61 on62 on63 on64 on65 on66 on67 on68 on69 on70 on71 on72 on73 on74
+ on75 on76 on77 on78 on79 on80 on81 on82 on83 on84 on85 on86 on87 on88 on89 on90 on91 on92 on93
+ on94 on95 on96 on97 on98 on99 on100 on101 on102 on103 on104 on105 on106 on107 on108 on109 on110
+ on111 on112 on113 on114 on115 on116 on117 on118 on119 on120 on121 on122 on123 on124 on125 on126
+ on127 on128 on129 on130 on131 on132 on133 on134 on135 on136 on137 on138 on139 on140 on141 on142
+ on143 on144 on145 on146 on147 on148 on149 on150 on151 on152 on153 on154 on155 on156 on157 on158
+ on159 on160 on161 on162 on163 on164 on165 on166 on167 on168 on169 on170 on171 on172 on173 on174
+ on175 on176 on177 on178 on179 on180 on181 on182 on183 on184 on185 on186 on187 on188 on189 on190
+ on191 on192 on193 on194 on195 on196 on197 on198 on199 on200 on201 on202 on203 on204 on205 on206
+ on207 on208 on209 on210 on211 on212 on213 on214 on215 on216 on217 on218 on219 on220 on221 on222
+ on223 on224 on225 on226 on227 on228 on229 on230 on231 on232 on233 on234 on235 on236 on237 on238
+ on239 on240 on241 on242 on243 on244 on245 on246 on247 on248 on249 on250 on251 on252 on253 on254
+ on_n0 on_n1 on_n2 on_n3 on_n4 on_n5 on_n6 on_n7 on_n8 on_n9 on_n10 on_n11 on_n12 on_n13 on_n14
+ on_n15 on_n16 on_n17 on_n18 on_n19 on_n20 on_n21 on_n22 on_n23 on_n24 on_n25 on_n26 on_n27 on_n28
+ on_n29 on_n30 on_n31 on_n32 on_n33 on_n34 on_n35 on_n36 on_n37 on_n38 on_n39 on_n40 on_n41 on_n42
+ on_n43 on_n44 on_n45 on_n46 on_n47 on_n48 on_n49 on_n50 on_n51 on_n52 on_n53 on_n54 on_n55 on_n56
+ on_n57 on_n58 on_n59 on_n60 on_n61 on_n62 on_n63 on_n64 on_n65 on_n66 on_n67 on_n68 on_n69 on_n70
+ on_n71 on_n72 on_n73 on_n74 on_n75 on_n76 on_n77 on_n78 on_n79 on_n80 on_n81 on_n82 on_n83 on_n84
+ on_n85 on_n86 on_n87 on_n88 on_n89 on_n90 on_n91 on_n92 on_n93 on_n94 on_n95 on_n96 on_n97 on_n98
+ on_n99 on_n100 on_n101 on_n102 on_n103 on_n104 on_n105 on_n106 on_n107 on_n108 on_n109 on_n110
+ on_n111 on_n112 on_n113 on_n114 on_n115 on_n116 on_n117 on_n118 on_n119 on_n120 on_n121 on_n122
+ on_n123 on_n124 on_n125 on_n126 on_n127 on_n128 on_n129 on_n130 on_n131 on_n132 on_n133 on_n134
+ on_n135 on_n136 on_n137 on_n138 on_n139 on_n140 on_n141 on_n142 on_n143 on_n144 on_n145 on_n146
+ on_n147 on_n148 on_n149 on_n150 on_n151 on_n152 on_n153 on_n154 on_n155 on_n156 on_n157 on_n158
+ on_n159 on_n160 on_n161 on_n162 on_n163 on_n164 on_n165 on_n166 on_n167 on_n168 on_n169 on_n170
+ on_n171 on_n172 on_n173 on_n174 on_n175 on_n176 on_n177 on_n178 on_n179 on_n180 on_n181 on_n182
+ on_n183 on_n184 on_n185 on_n186 on_n187 on_n188 on_n189 on_n190 on_n191 on_n192 on_n193 on_n194
+ on_n195 on_n196 on_n197 on_n198 on_n199 on_n200 on_n201 on_n202 on_n203 on_n204 on_n205 on_n206
+ on_n207 on_n208 on_n209 on_n210 on_n211 on_n212 on_n213 on_n214 on_n215 on_n216 on_n217 on_n218
+ on_n219 on_n220 on_n221 on_n222 on_n223 on_n224 on_n225 on_n226 on_n227 on_n228 on_n229 on_n230
+ on_n231 on_n232 on_n233 on_n234 on_n235 on_n236 on_n237 on_n238 on_n239 on_n240 on_n241 on_n242
+ on_n243 on_n244 on_n245 on_n246 on_n247 on_n248 on_n249 on_n250 on_n251 on_n252 on_n253 on_n254
+ code ground dac_array

* Code resistor, sense from its ground end
xresistor code sense code_resistor

* Return the resistor's ground end to the edge ground
* The strap carries the whole code current, so the sense line leaves from the resistor side of it.
rreturn sense ground 0.1
.ends edge
