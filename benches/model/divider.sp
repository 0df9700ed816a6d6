Perlow model parameters: the divider's ratio at each trim code
.include benches/fixture.inc
* The divider alone, vout held at 1.2 V, its trim bits at the level shifters' levels (0 and the
* input). Every code is a Newton operating point: the string has no feedback and one state.
vvd vd 0 dc 1.2
vt3 t3 0 dc 0
vt3b t3b 0 dc {vdd}
vt2 t2 0 dc 0
vt2b t2b 0 dc {vdd}
vt1 t1 0 dc 0
vt1b t1b 0 dc {vdd}
vt0 t0 0 dc 0
vt0b t0b 0 dc {vdd}
xdiv vd fb 0 t3 t3b t2 t2b t1 t1b t0 t0b perlow_divider
.control
@CODES@
.endc
.end
