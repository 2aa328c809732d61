* Retention check, VRET current, rail drop, flips and storage margin

* Carry the worst of the runs in shell variables, because every run opens a new plot.
set worstcurrent = -1
set worstrail = -1
set worstmargin = 1
set flipcount = 0
set missing = 0

* run once for each stored value
let stored = 1
while stored > -1
  alterparam preset = $&stored
  reset
  run
  rusage time

  * check the supply waveforms
  let lacking = $missing
  let current_wave = 0
  let current_wave = i(VRET)
  let rail_wave = 0
  let rail_wave = v(vdda)
  let sleep_wave = 0
  let sleep_wave = v(sleep)
  if (length(current_wave) lt 2) or (length(rail_wave) lt 2) or (length(sleep_wave) lt 2)
    echo "Error: no current from VRET, no VDDA or no SLEEP in the run of stored $&stored"
    let lacking = lacking + 1
  end

  * average the current from VRET and the rails over the second half of the sleep
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  let wake = 0
  meas tran wake when v(sleep)=$&half fall=1
  let settled = wake / 2
  meas tran iretavg avg i(VRET) from=$&settled to=$&wake
  meas tran vddaavg avg v(vdda) from=$&settled to=$&wake
  meas tran vretavg avg v(vret) from=$&settled to=$&wake
  let current = -iretavg * 1e9
  let rail = (vretavg - vddaavg) * 1e3
  print stored current rail
  let worst = max($worstcurrent, current)
  set worstcurrent = "$&worst"
  let worst = max($worstrail, rail)
  set worstrail = "$&worst"

  * Walk every cell. The margin is the least distance of S from VDDA/2 over
  * the whole sleep, positive on the side of the stored value, and a flip is
  * a cell on the wrong side of VDD/2 at the end, after the wake.
  let side = 2 * stored - 1
  let middle = rail_wave / 2
  let asleep = time le wake
  let flips = $flipcount
  let margin = $worstmargin
  let row = 0
  while row < 16
    let col = 0
    while col < 16
      set r = "$&row"
      set c = "$&col"
      let level = 0
      let level = v(s{$r}_{$c})
      if length(level) lt 2
        echo "Error: cell $r $c has no waveform of S"
        let lacking = lacking + 1
      else
        let gap = side * (level - middle)
        let margin = min(margin, vecmin(gap * asleep + 10 * (1 - asleep)))
        if side * (level[length(level) - 1] - half) lt 0
          let flips = flips + 1
        end
      end
      let col = col + 1
    end
    let row = row + 1
  end
  set flipcount = "$&flips"
  set worstmargin = "$&margin"
  set missing = "$&lacking"
  let stored = stored - 1
end

* report the worse of the two runs
if $missing eq 0
  let iret_na = $worstcurrent
  let vdda_drop_mv = $worstrail
  let flips = $flipcount
  let s_margin_mv = $worstmargin * 1e3
  print iret_na vdda_drop_mv flips s_margin_mv
else
  echo "Error: the retention figures are not set, $missing waveforms are missing"
end
