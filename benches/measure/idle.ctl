* Idle check, receiver supply current and RBL level late in an unread spell

* the spell must last 1 ms
let stop = time[length(time) - 1]
let lacking = 0
if stop lt 0.999e-3
  echo "Error: the idle run ends at $&stop s, before 1 ms"
  let lacking = 1
end

* two late windows, the tenth of the run that ends at its middle and the last tenth
let mid_from = 0.4 * stop
let mid_to = 0.5 * stop
let late_from = 0.9 * stop

* Average each column over both windows. Every average starts at -1, so a
* failed measure, which keeps the old value, is caught.
let receiver_ua = -1e9
let receiver_mid_ua = -1e9
let rbl_mv = -1e9
let worst_column = -1
foreach column 0 1 2 3
  let wave = 0
  let wave = i(vrec$column)
  let line = 0
  let line = v(rbl$column)
  if (length(wave) lt 2) or (length(line) lt 2)
    echo "Error: column $column has no receiver current or no RBL"
    let lacking = lacking + 1
  else
    let late = -1
    let mid = -1
    let level = -1
    meas tran late avg i(vrec$column) from=$&late_from to=$&stop
    meas tran mid avg i(vrec$column) from=$&mid_from to=$&mid_to
    meas tran level avg v(rbl$column) from=$&late_from to=$&stop
    if (late eq -1) or (mid eq -1) or (level eq -1)
      echo "Error: column $column could not be averaged"
      let lacking = lacking + 1
    end
    let current = -1e6 * late
    let receiver{$column}_ua = current
    let receiver{$column}_mid_ua = -1e6 * mid
    let rbl{$column}_mv = 1000 * level

    * keep the worst column, and the highest RBL
    if current gt receiver_ua
      let receiver_ua = current
      let worst_column = $column
    end
    let receiver_mid_ua = max(receiver_mid_ua, -1e6 * mid)
    let rbl_mv = max(rbl_mv, 1000 * level)
  end
end

* set the figures only if every column was measured
if lacking eq 0
  foreach column 0 1 2 3
    print receiver{$column}_ua receiver{$column}_mid_ua rbl{$column}_mv
  end
  print receiver_ua receiver_mid_ua rbl_mv worst_column
else
  echo "Error: the idle figures are not set, $&lacking inputs are missing"
end
