* ----------------------------------------------------------------------------
* bulk_hold.inc   Released-state operating point of the floating nodes
* ----------------------------------------------------------------------------
* With rst low the floating bulks, the reference lr of each negative
* conductance and vcmf are held by picoamperes, which ngspice cannot
* resolve, so the operating point fails or is false. Each floating node gets
* a 1 TH inductor to the node its reset ties it to. At DC
* it holds the node where the reset leaves it as it opens, which is the
* just-released state; from 200 Hz up its admittance is below 1 fS.
lhold1   xcore.xddtaa.dbp  xcore.yin   1e12
lhold2   xcore.xddtaa.dbn  xcore.wa    1e12
lhold3   xcore.xddtaa.tbp  xcore.wa    1e12
lhold4   xcore.xddtaa.tbn  xcore.x1    1e12
lhold5   xcore.xddtab.dbp  xcore.x1    1e12
lhold6   xcore.xddtab.dbn  bp          1e12
lhold7   xcore.xddtab.tbp  bp          1e12
lhold8   xcore.xddtab.tbn  lp          1e12
lhold9   xcore.vcmf        xcore.vcm   1e12
* lr goes to vcm rather than to the integrator node its hold ties it to,
* because that inductor failed the operating point at some trim codes under
* mismatch. In filter mode lr only reaches the gate of a pair that is off.
lhold10  xcore.xddtaa.lr   xcore.vcm   1e12
lhold11  xcore.xddtab.lr   xcore.vcm   1e12
