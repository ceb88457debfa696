* Kadrail board parts

* INDUCTOR
* 2.2 uH with 0.69 Ohm gives a Q of 20 at 1 MHz. The inductor is off-chip and never drawn.
* Each pin also carries 3 pF of pad, bond and trace capacitance to ground.
.subckt board_inductor lx vout
lcoil lx mid 2.2u
rcoil mid vout 0.69
cwinding lx vout 0.5p
ctrace_lx lx 0 3p
ctrace_vout vout 0 3p
.ends board_inductor

* PA LOAD
.subckt board_load vout vss
rload vout vss 25
.ends board_load

* ENVELOPE SOURCE IMPEDANCE
.subckt board_envelope source vin
rsource source vin 1k
.ends board_envelope

* LOGIC DRIVER
* Bench logic leaves through 50 Ohm. The source itself gives the 1 ns edges.
.subckt board_logic source pin
rdriver source pin 50
.ends board_logic

* STANDARD-CELL DRIVER
* An enable that kr_seq drives on the die leaves a standard cell, so a bench that drives it
* directly does so through 2 kOhm with 0.2 ns edges from its own source.
.subckt board_cell_output source pin
rdriver source pin 2k
.ends board_cell_output

* BOND WIRE
* 1 nH and 50 mOhm each. The resistor across the inductance stands for the wire's skin-effect and
* radiation losses, which hold its Q near 15 at a few GHz and leave it lossless at the switching
* frequency.
.subckt board_bondwire board die
lwire board mid 1n
rloss board mid 500
rwire mid die 50m
.ends board_bondwire

.subckt board_bondpair board die
xwire1 board die board_bondwire
xwire2 board die board_bondwire
.ends board_bondpair

* PAD
* Pad and ESD capacitance of a signal pin, an estimate. Without it a bond wire into a few fF of
* gate rings near 70 GHz at every logic edge.
.subckt board_pad die vss
cpad die vss 1p
.ends board_pad

* PACKAGE
* vdd, gnd, lx, vout and the class-D stage's own pvdd and pgnd leave through two bond wires each,
* vddd and vin through one. pvdd and pgnd are joined to vdd and ground on the board only.
.subckt board_package vdd vddd vin vout lx die_vdd die_vddd die_gnd die_pvdd die_pgnd die_vin die_vout die_lx
xpad_vddd die_vddd die_gnd board_pad
xpad_vin die_vin die_gnd board_pad
xvdd vdd die_vdd board_bondpair
xgnd 0 die_gnd board_bondpair
xpvdd vdd die_pvdd board_bondpair
xpgnd 0 die_pgnd board_bondpair
xlx lx die_lx board_bondpair
xvout vout die_vout board_bondpair
xvddd vddd die_vddd board_bondwire
xvin vin die_vin board_bondwire
.ends board_package

* LOGIC PINS
* en, clk and rst_n leave through one bond wire each.
.subckt board_logic_pins en clk rst_n die_en die_clk die_rst_n die_gnd
xen en die_en board_bondwire
xclk clk die_clk board_bondwire
xrst rst_n die_rst_n board_bondwire
xpad_en die_en die_gnd board_pad
xpad_clk die_clk die_gnd board_pad
xpad_rst die_rst_n die_gnd board_pad
.ends board_logic_pins
