tgate check
x1 a b on onb vdd 0 tgate
vdd vdd 0 {vdd}
von on 0 {vdd}
vonb onb 0 0
va a 0 dc 0.9
ib b 0 10u
.control
op
let r = (v(a)-v(b))/10u
echo "dc_gain_db = $&r"
alter va dc=0.65
op
let r = (v(a)-v(b))/10u
echo "dc_gain_db = $&r"
alter va dc=1.15
op
let r = (v(a)-v(b))/10u
echo "dc_gain_db = $&r"
.endc
.end
