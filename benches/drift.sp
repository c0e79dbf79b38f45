zarva-ladder drift: code-128 current over supply and temperature
.include include/supplies.spi
.include include/macro.spi
.include include/code_dc.spi
VCODE code 0 128

.control
save i(VLOAD)
op
let reference = i(VLOAD)
set reference_current = $&reference

* One DC sweep over supply within temperature, so each point starts from the last
dc VDD 2.7 3.6 0.9 TEMP -40 85 62.5
let change = abs(i(VLOAD) / $reference_current - 1)
let code128_drift_pct = 100 * vecmax(change)
let code128_ua = $reference_current * 1e6
print code128_drift_pct code128_ua
print i(VLOAD)
.endc
