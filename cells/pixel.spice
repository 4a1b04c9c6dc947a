* Pixel injector core

.subckt pixel vdd ground gsense code sense vbamp inject mask q

xdda vdd ground vbamp code src gsense sense gate dda
xpass d gate src ground pass_stage
xpulser vdd ground inject mask d inj q pulser

* Estimate wire loads
* Each net runs 20 to 30 um of metal 1 or 2 in a 100 um pixel, about 0.1 fF per um.
cgate gate ground 2f
csrc src ground 3f
cd d ground 2f
cinj inj ground 3f

.ends pixel
