* Stand-ins for washold and tghold with a known hold-node history, for the droop decks' measurement code.
* HOLD falls by a 0.3 mV pedestal at the hold edge, steps during the input ramp, then drifts at a steady rate.

.subckt fakecmim a b
r1 a m 55m
c1 m b 1p
.ends fakecmim

* The caps carry the names that the droop decks alter, those of the extracted sw3.
.subckt fakesw hold n1 n2
x3 n1 0 fakecmim
x0 n2 0 fakecmim
x10 hold 0 fakecmim
.ends fakesw

* washold: 0.1 mV x (1+2 stored) x (1+held) in 100 ms, 0.05 mV x held across the ramp
.subckt washold VDD VSS VIN SAMPLE GUARD VOUT
bhold hold VSS v = {0.2+stored*(vdd-0.4)} - 0.3m*min(max(time-10u,0)/0.5u,1)
+ - 0.05m*({held})*min(max(time-12u,0)/20u,1) - 0.1m*({(1+2*stored)*(1+held)})*max(time-11u,0)/0.1
bn1 n1 VSS v = {0.2+stored*(vdd-0.4)} + 20m*max(time-11u,0)/0.1
bn2 n2 VSS v = {0.2+stored*(vdd-0.4)} - 30m*max(time-11u,0)/0.1
xsw hold n1 n2 fakesw
rout VOUT VSS 1meg
.ends washold

* tghold: 1 mV x (4-2 stored) x (2-held) in 100 ms, 0.02 mV x (1-held) across the ramp
.subckt tghold VDD VSS VIN SAMPLE VOUT
bhold hold VSS v = {0.2+stored*(vdd-0.4)} - 0.3m*min(max(time-10u,0)/0.5u,1)
+ - 0.02m*({1-held})*min(max(time-12u,0)/20u,1) - 1m*({(4-2*stored)*(2-held)})*max(time-11u,0)/0.1
xsw hold hold hold fakesw
rout VOUT VSS 1meg
.ends tghold
