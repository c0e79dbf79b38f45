zarva-ladder drift: code-128 current over temperature at 2.7, 3.3 and 3.6 V
.include include/supplies.spi
.include include/macro.spi
.include include/code_dc.spi
VCODE code 0 128

.control
save i(VLOAD)
op
let reference = i(VLOAD)
set reference_current = $&reference
set change_max = 0

* One temperature sweep at each supply, so each point starts from the last; each
* sweep is written for the datasheet's curve.
foreach supply 2.7 3.3 3.6
  alter VDD dc=$supply
  dc TEMP -40 85 62.5
  let change = abs(i(VLOAD) / $reference_current - 1)
  let worst = vecmax(change)
  if worst > $change_max
    set change_max = "$&worst"
  end
  wrdata drift_curve_{$supply}.txt i(VLOAD)
end
let code128_drift_pct = 100 * $change_max
let code128_ua = $reference_current * 1e6
print code128_drift_pct code128_ua
.endc
