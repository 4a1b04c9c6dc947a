* Hierarchical pixel with its wire loads
.subckt pixel vdd ground gsense code sense vbamp inject mask q
xdda vdd ground vbamp code src gsense sense gate dda
xpass d gate src ground pass_stage
xpulser vdd ground inject mask d inj q
+ pulser
csrc src ground 3f
.ends pixel
.subckt other a b
xdda a b c d src f g h dda
.ends other
