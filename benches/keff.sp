Huitrim trim ratio k_eff of both OTAs

* k_eff = gmc / (gm3 + g_o) at the balanced mirror nodes. A test current into both mirror
* nodes gives the common-mode conductance (1 + k) G, and a test voltage between them the
* differential conductance (1 - k) G, so k_eff = (Gcm - Gdm) / (Gcm + Gdm) counts every
* conductance on the node. The voltage source also holds a code past the latching border at
* its balance point, where its k_eff is above 1.

* supply, bias and references
vsupply vdd 0 {vdd}
ibias vdd ibias dc 10u
vrefp refp 0 0.4
vvcm vcm 0 0.2
xbias vdd 0 ibias ib1 ib2 bias

* trim pins and phases as static levels, P1 closed
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vphi1 phi1 0 {vdd}
vphi2 phi2 0 0

* both OTAs with their inputs at vcm
xota1 vdd 0 vcm vcm out1p out1n ib1 trim0 trim1 trim2 phi1 phi2 refp vcm ota1
xota2 vdd 0 vcm vcm out2p out2n ib2 trim0 trim1 trim2 phi1 phi2 refp vcm ota2

* test currents into the mirror nodes
itest1p 0 xota1.mirp dc 0
itest1n 0 xota1.mirn dc 0
itest2p 0 xota2.mirp dc 0
itest2n 0 xota2.mirn dc 0
vtest1 xota1.mirp xota1.mirn dc 0
vtest2 xota2.mirp xota2.mirn dc 0

.control
set num_threads=1

* The test signals move the nodes by about 1 mV, so the solution must be far tighter
option reltol=1e-6 vntol=1e-10 abstol=1e-15

* supply level for the trim pins
op
let supply = v(vdd)
set supply = "$&supply"
set delta = 2e-7
set minus = -2e-7
set step = 1e-3
set codes = ( 0 1 2 3 4 5 6 7 )
set last1 = 0
set last2 = 0
set smallest1 = 1
set largest1 = -1
set smallest2 = 1
set largest2 = -1

* sweep the code, four operating points each
foreach code $codes
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4)
  let level0 = $supply*bit0
  let level1 = $supply*bit1
  let level2 = $supply*bit2
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2

  * common-mode pair
  alter itest1p dc = $delta
  alter itest1n dc = $delta
  alter itest2p dc = $delta
  alter itest2n dc = $delta
  op
  let sum1 = v(xota1.mirp) + v(xota1.mirn)
  let sum2 = v(xota2.mirp) + v(xota2.mirn)
  set cmplus1 = "$&sum1"
  set cmplus2 = "$&sum2"
  alter itest1p dc = $minus
  alter itest1n dc = $minus
  alter itest2p dc = $minus
  alter itest2n dc = $minus
  op
  let sum1 = v(xota1.mirp) + v(xota1.mirn)
  let sum2 = v(xota2.mirp) + v(xota2.mirn)
  set cmminus1 = "$&sum1"
  set cmminus2 = "$&sum2"

  * differential pair
  alter itest1p dc = 0
  alter itest1n dc = 0
  alter itest2p dc = 0
  alter itest2n dc = 0
  alter vtest1 dc = $step
  alter vtest2 dc = $step
  op
  let current1 = i(vtest1)
  let current2 = i(vtest2)
  set dmplus1 = "$&current1"
  set dmplus2 = "$&current2"
  alter vtest1 dc = -$step
  alter vtest2 dc = -$step
  op
  let current1 = i(vtest1)
  let current2 = i(vtest2)
  set dmminus1 = "$&current1"
  set dmminus2 = "$&current2"
  alter vtest1 dc = 0
  alter vtest2 dc = 0

  * k from the conductances a side
  let gcm1 = 4*$delta/($cmplus1 - $cmminus1)
  let gdm1 = -($dmplus1 - $dmminus1)/$step
  let gcm2 = 4*$delta/($cmplus2 - $cmminus2)
  let gdm2 = -($dmplus2 - $dmminus2)/$step
  let broken = (gcm1 le 0) | (gcm2 le 0)
  if broken
    echo "error: common-mode conductance not positive at code $code"
    quit 1
  end
  let keff1 = (gcm1 - gdm1)/(gcm1 + gdm1)
  let keff2 = (gcm2 - gdm2)/(gcm2 + gdm2)
  echo "keff1_code$code = $&keff1"
  echo "keff2_code$code = $&keff2"

  * trim steps from the code below
  if $code > 0
    let step1 = keff1 - $last1
    let step2 = keff2 - $last2
    let low1 = step1 lt $smallest1
    let high1 = step1 gt $largest1
    let low2 = step2 lt $smallest2
    let high2 = step2 gt $largest2
    if low1
      set smallest1 = "$&step1"
    end
    if high1
      set largest1 = "$&step1"
    end
    if low2
      set smallest2 = "$&step2"
    end
    if high2
      set largest2 = "$&step2"
    end
  end
  set last1 = "$&keff1"
  set last2 = "$&keff2"
end

echo "keff1_step_min = $smallest1"
echo "keff1_step_max = $largest1"
echo "keff2_step_min = $smallest2"
echo "keff2_step_max = $largest2"
.endc
.end
