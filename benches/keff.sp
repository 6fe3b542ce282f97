Huitrim trim ratio k_eff of both OTAs

* k_eff = gmc / (gm3 + g_o) at the balanced mirror nodes of each code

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

* test current into one mirror node of each OTA
* A current i into mirp alone gives v(mirp) = i G / (G^2 - gmc^2) and v(mirn) = -k v(mirp), so
* k_eff = gmc / G = -v(mirn)/v(mirp) counts every conductance on the node. The inductors hold
* the nodes at one voltage in the operating point, also for a code past the latching border,
* and are open at the test frequency.
itest1 0 xota1.mirp dc 0 ac 1u
itest2 0 xota2.mirp dc 0 ac 1u
lbalance1 xota1.mirp xota1.mirn 1g
lbalance2 xota2.mirp xota2.mirn 1g

* control node servos
* The control node has no DC path, so its operating point is set by a servo on the output
* common mode, through 1 GOhm and behind 1 F so that it is open at the test frequency.
eservo1 servo1 0 value={0.7 + 1000*((v(out1p)+v(out1n))/2 - 0.3)}
rservo1 servo1 hold1 1
chold1 hold1 0 1
rhold1 xota1.cmfb hold1 1g
eservo2 servo2 0 value={0.7 + 1000*((v(out2p)+v(out2n))/2 - 0.3)}
rservo2 servo2 hold2 1
chold2 hold2 0 1
rhold2 xota2.cmfb hold2 1g

.control
set num_threads=1
option itl1=500

* supply level for the trim pins
op
let supply = v(vdd)
set supply = "$&supply"
set codes = ( 0 1 2 3 4 5 6 7 )
set last1 = 0
set last2 = 0
set smallest1 = 1
set largest1 = -1
set smallest2 = 1
set largest2 = -1

* sweep the code, one operating point and one AC point each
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

  * servo check on the operating point
  op
  let cmerror1 = abs((v(out1p)+v(out1n))/2 - 0.3)
  let cmerror2 = abs((v(out2p)+v(out2n))/2 - 0.3)
  let missed = (cmerror1 gt 1m) | (cmerror2 gt 1m)
  if missed
    echo "error: output common mode not held at code $code"
    quit 1
  end

  * small-signal ratio at 1 kHz
  ac lin 1 1k 1k
  let near1 = real(v(xota1.mirp))
  let far1 = real(v(xota1.mirn))
  let near2 = real(v(xota2.mirp))
  let far2 = real(v(xota2.mirn))
  let broken = (near1 + far1 le 0) | (near2 + far2 le 0)
  if broken
    echo "error: common-mode impedance not positive at code $code"
    quit 1
  end
  let keff1 = -far1/near1
  let keff2 = -far2/near2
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
