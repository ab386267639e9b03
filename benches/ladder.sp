vanflash ladder: t15 - t1 with the bench's end sources, set for the pins at tt
.include references.spice
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder

.control
op
let span = v(t15) - v(t1)
let span_mv = 1e3 * span
let span_error_mv = 1e3 * abs(span - 0.28)
let pins_mv = 1e3 * (v(vrefp) - v(vrefn))
let ladder_ohms = (v(vrefp) - v(vrefn)) / abs(i(vrefp_source))
print span_mv span_error_mv pins_mv ladder_ohms
.endc
.end
