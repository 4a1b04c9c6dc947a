* Pixel injector core

.subckt pixel vdd ground gsense code sense vbamp inject mask q

xdda vdd ground vbamp code src gsense sense gate dda
xpass d gate src ground pass_stage
xpulser vdd ground inject mask d inj q pulser

.ends pixel
