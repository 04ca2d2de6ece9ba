* Divider tap ratios

* hold the node at vdd, EN low on X1 (sleep tap), EN high on X2 (burst tap)
Vnode node 0 dc {vdd}
Ven en 0 dc {vdd}
X1 node 0 sense_h 0 divider
X2 node en sense_l 0 divider

* load SENSE with the comparator gate
Xin_h sense_h 0 cparasitic c=75f
Xin_l sense_l 0 cparasitic c=75f

.save v(node) v(sense_h) v(sense_l)

.control
* settle for many sleep string time constants
tran 1u 2m
meas tran vs_h avg v(sense_h) from=1.9m to=2m
meas tran vs_l avg v(sense_l) from=1.9m to=2m
meas tran vn avg v(node) from=1.9m to=2m
let taph_ratio = vs_h / vn
let tapl_ratio = vs_l / vn
echo "taph_ratio = $&taph_ratio"
echo "tapl_ratio = $&tapl_ratio"
.endc
.end
