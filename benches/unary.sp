Unary cell current spread

* Supply, bench reference current and gain select
vdd vdd 0 {vdd}
iref vdd iref dc 1u
vhg hg 0 {vdd}
vcode code 0 0.2
xreference vdd 0 iref hg vbp vbc vbamp code reference

* Cells steered to out, each through its own ammeter
xcell0 vdd vbp vbc on on_n out0 0 unary_cell
vcell0 out0 code 0
xcell1 vdd vbp vbc on on_n out1 0 unary_cell
vcell1 out1 code 0
xcell2 vdd vbp vbc on on_n out2 0 unary_cell
vcell2 out2 code 0
xcell3 vdd vbp vbc on on_n out3 0 unary_cell
vcell3 out3 code 0
xcell4 vdd vbp vbc on on_n out4 0 unary_cell
vcell4 out4 code 0
xcell5 vdd vbp vbc on on_n out5 0 unary_cell
vcell5 out5 code 0
xcell6 vdd vbp vbc on on_n out6 0 unary_cell
vcell6 out6 code 0
xcell7 vdd vbp vbc on on_n out7 0 unary_cell
vcell7 out7 code 0
xcell8 vdd vbp vbc on on_n out8 0 unary_cell
vcell8 out8 code 0
xcell9 vdd vbp vbc on on_n out9 0 unary_cell
vcell9 out9 code 0
xcell10 vdd vbp vbc on on_n out10 0 unary_cell
vcell10 out10 code 0
xcell11 vdd vbp vbc on on_n out11 0 unary_cell
vcell11 out11 code 0
xcell12 vdd vbp vbc on on_n out12 0 unary_cell
vcell12 out12 code 0
xcell13 vdd vbp vbc on on_n out13 0 unary_cell
vcell13 out13 code 0
xcell14 vdd vbp vbc on on_n out14 0 unary_cell
vcell14 out14 code 0
xcell15 vdd vbp vbc on on_n out15 0 unary_cell
vcell15 out15 code 0
xcell16 vdd vbp vbc on on_n out16 0 unary_cell
vcell16 out16 code 0
xcell17 vdd vbp vbc on on_n out17 0 unary_cell
vcell17 out17 code 0
xcell18 vdd vbp vbc on on_n out18 0 unary_cell
vcell18 out18 code 0
xcell19 vdd vbp vbc on on_n out19 0 unary_cell
vcell19 out19 code 0
xcell20 vdd vbp vbc on on_n out20 0 unary_cell
vcell20 out20 code 0
xcell21 vdd vbp vbc on on_n out21 0 unary_cell
vcell21 out21 code 0
xcell22 vdd vbp vbc on on_n out22 0 unary_cell
vcell22 out22 code 0
xcell23 vdd vbp vbc on on_n out23 0 unary_cell
vcell23 out23 code 0
xcell24 vdd vbp vbc on on_n out24 0 unary_cell
vcell24 out24 code 0
xcell25 vdd vbp vbc on on_n out25 0 unary_cell
vcell25 out25 code 0
xcell26 vdd vbp vbc on on_n out26 0 unary_cell
vcell26 out26 code 0
xcell27 vdd vbp vbc on on_n out27 0 unary_cell
vcell27 out27 code 0
xcell28 vdd vbp vbc on on_n out28 0 unary_cell
vcell28 out28 code 0
xcell29 vdd vbp vbc on on_n out29 0 unary_cell
vcell29 out29 code 0
xcell30 vdd vbp vbc on on_n out30 0 unary_cell
vcell30 out30 code 0
xcell31 vdd vbp vbc on on_n out31 0 unary_cell
vcell31 out31 code 0
xcell32 vdd vbp vbc on on_n out32 0 unary_cell
vcell32 out32 code 0
xcell33 vdd vbp vbc on on_n out33 0 unary_cell
vcell33 out33 code 0
xcell34 vdd vbp vbc on on_n out34 0 unary_cell
vcell34 out34 code 0
xcell35 vdd vbp vbc on on_n out35 0 unary_cell
vcell35 out35 code 0
xcell36 vdd vbp vbc on on_n out36 0 unary_cell
vcell36 out36 code 0
xcell37 vdd vbp vbc on on_n out37 0 unary_cell
vcell37 out37 code 0
xcell38 vdd vbp vbc on on_n out38 0 unary_cell
vcell38 out38 code 0
xcell39 vdd vbp vbc on on_n out39 0 unary_cell
vcell39 out39 code 0
xcell40 vdd vbp vbc on on_n out40 0 unary_cell
vcell40 out40 code 0
xcell41 vdd vbp vbc on on_n out41 0 unary_cell
vcell41 out41 code 0
xcell42 vdd vbp vbc on on_n out42 0 unary_cell
vcell42 out42 code 0
xcell43 vdd vbp vbc on on_n out43 0 unary_cell
vcell43 out43 code 0
xcell44 vdd vbp vbc on on_n out44 0 unary_cell
vcell44 out44 code 0
xcell45 vdd vbp vbc on on_n out45 0 unary_cell
vcell45 out45 code 0
xcell46 vdd vbp vbc on on_n out46 0 unary_cell
vcell46 out46 code 0
xcell47 vdd vbp vbc on on_n out47 0 unary_cell
vcell47 out47 code 0
xcell48 vdd vbp vbc on on_n out48 0 unary_cell
vcell48 out48 code 0
xcell49 vdd vbp vbc on on_n out49 0 unary_cell
vcell49 out49 code 0
xcell50 vdd vbp vbc on on_n out50 0 unary_cell
vcell50 out50 code 0
xcell51 vdd vbp vbc on on_n out51 0 unary_cell
vcell51 out51 code 0
xcell52 vdd vbp vbc on on_n out52 0 unary_cell
vcell52 out52 code 0
xcell53 vdd vbp vbc on on_n out53 0 unary_cell
vcell53 out53 code 0
xcell54 vdd vbp vbc on on_n out54 0 unary_cell
vcell54 out54 code 0
xcell55 vdd vbp vbc on on_n out55 0 unary_cell
vcell55 out55 code 0
xcell56 vdd vbp vbc on on_n out56 0 unary_cell
vcell56 out56 code 0
xcell57 vdd vbp vbc on on_n out57 0 unary_cell
vcell57 out57 code 0
xcell58 vdd vbp vbc on on_n out58 0 unary_cell
vcell58 out58 code 0
xcell59 vdd vbp vbc on on_n out59 0 unary_cell
vcell59 out59 code 0
xcell60 vdd vbp vbc on on_n out60 0 unary_cell
vcell60 out60 code 0
xcell61 vdd vbp vbc on on_n out61 0 unary_cell
vcell61 out61 code 0
xcell62 vdd vbp vbc on on_n out62 0 unary_cell
vcell62 out62 code 0
xcell63 vdd vbp vbc on on_n out63 0 unary_cell
vcell63 out63 code 0
von on 0 {vdd}
vonn on_n 0 0

.control
set noaskquit
op

* Gather the cell currents
let count = 64
let currents = vector(count)
let k = 0
while k < count
  let currents[k] = i(vcell$&k)
  let k = k + 1
end

let unit_mean_ua = 1e6 * mean(currents)
let unit_sigma_pct = 100 * sqrt(mean((currents - mean(currents)) ^ 2)) / mean(currents)
echo "unit_mean_ua = $&unit_mean_ua"
echo "unit_sigma_pct = $&unit_sigma_pct"
if unit_mean_ua < 0.3 or unit_mean_ua > 0.7
  echo "Error: mean unit current $&unit_mean_ua uA"
end
.endc

.end
