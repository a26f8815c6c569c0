Reference start-up and PB load

* Supply ramp
vdd vdd 0 pwl(0 0 10u {vdd})

xref vdd 0 pb beico_ref

* PB load of the full buffer
* 80 mirror units (tail 10, cascode bias 1, stage-2 load 69). The drain follows the
* supply ramp up to 0.6 V so that the load never conducts backwards into VDD.
xload drain pb vdd vdd sg13_lv_pmos w=1280u l=1u ng=80 as=248p ad=243.2p ps=1343u pd=1310.4u
vheld drain 0 pwl(0 0 10u 0.6)

.control
set num_threads=1
option method=gear reltol=1e-4
save @n.xref.xmn1.nsg13_lv_nmos[ids] @n.xref.xms1.nsg13_lv_pmos[ids] @n.xref.xms3.nsg13_lv_nmos[ids] i(vheld)
tran 20n 40u

* Take end values
let iref = @n.xref.xmn1.nsg13_lv_nmos[ids]
let ileg = abs(@n.xref.xms1.nsg13_lv_pmos[ids]) + abs(@n.xref.xms3.nsg13_lv_nmos[ids])
let iload = abs(i(vheld))
let last = length(iref) - 1
let ref_ua = iref[last] * 1e6
let mirror_ua = iload[last] / 80 * 1e6
let startup_ua = ileg[last] * 1e6

* Print only a running reference
if ref_ua > 2
  let target = 0.9 * iref[last]
  let start_us = -1
  let index = 1
  while index <= last
    if iref[index] >= target
      let fraction = (target - iref[index - 1]) / (iref[index] - iref[index - 1])
      let start_us = (time[index - 1] + fraction * (time[index] - time[index - 1])) * 1e6
      break
    end
    let index = index + 1
  end
  echo "ref_ua = $&ref_ua"
  echo "mirror_ua = $&mirror_ua"
  echo "startup_ua = $&startup_ua"
  if start_us > 0
    echo "start_us = $&start_us"
  end
end
.endc

.end
