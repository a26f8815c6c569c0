* BEICO divider block bench

* sense input and grounds
vsense vsense 0 dc 0.6 ac 1
vground vss 0 dc 0 ac 0
vquiet vssq 0 0

* device under test with stand-in input gates on FB
xdut vsense fb vssq vss beico_divider
cgates fb vssq 0.15p

.options method=gear reltol=1e-4
.save v(vsense) v(fb) i(vsense)

.control
set num_threads=1

* settle the DC levels
tran 10n 1u
let window = (time ge 0.8u) * (time le 1u)
let count = mean(window)
if count gt 0
  let ratio = mean(v(fb) * window) / mean(v(vsense) * window)
  let current = -mean(i(vsense) * window) / count
  let vin = mean(v(vsense) * window) / count
  let ratio_error_ppm = (ratio / 0.5 - 1) * 1e6
  let r_total_kohm = vin / current / 1e3
  echo "ratio_error_ppm = $&ratio_error_ppm"
  echo "r_total_kohm = $&r_total_kohm"
else
  echo "divider_block: no settled window, no DC figures"
end

* sweep VSENSE to FB
ac dec 20 1k 500meg
let transfer = db(v(fb)) - db(v(fb)[0])
let fb_flatness_db = vecmax(abs(transfer))
let last = length(transfer) - 1
let fb_500mhz_db = transfer[last]
let lowest = real(frequency[0])
let highest = real(frequency[last])
if lowest lt 1.1k & highest gt 499meg
  echo "fb_flatness_db = $&fb_flatness_db"
  echo "fb_500mhz_db = $&fb_500mhz_db"
else
  echo "divider_block: transfer sweep incomplete, no figures"
end

* sweep VSS to FB with VSENSE and VSSQ held
alter vsense acmag=0
alter vground acmag=1
ac dec 10 100k 100meg
let at1 = abs(real(frequency) - 1meg) lt 1
let at10 = abs(real(frequency) - 10meg) lt 1
if mean(at1) gt 0 & mean(at10) gt 0
  let vss_fb_1mhz_db = db(mean(abs(v(fb)) * at1) / mean(at1))
  let vss_fb_10mhz_db = db(mean(abs(v(fb)) * at10) / mean(at10))
  echo "vss_fb_1mhz_db = $&vss_fb_1mhz_db"
  echo "vss_fb_10mhz_db = $&vss_fb_10mhz_db"
else
  echo "divider_block: 1 and 10 MHz points missing, no figures"
end
.endc

.end
