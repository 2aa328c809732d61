* Wake check, sleep phases, wake-up time and the retained row

* time SLEEP at the pin against CLK
* The second fall of CLK ends the write of row 15, and the sixth rise reads it after the wake.
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
meas tran clockfall when v(clk)=$&half fall=2
meas tran sleeprise when v(sleep)=$&half rise=1
meas tran sleepfall when v(sleep)=$&half fall=1
meas tran readedge when v(clk)=$&half rise=6
let sleep_after_fall_ns = (sleeprise - clockfall) * 1e9
let release_lead_ns = (readedge - sleepfall) * 1e9
print sleep_after_fall_ns release_lead_ns

* measure the release and the recovery of VDDA
meas tran release when v(xdut.xperiphery.sleepl)=$&half fall=1
meas tran vdda_edge find v(xdut.vdda) at=$&readedge
let nearly = supply * 0.95
meas tran recovered when v(xdut.vdda)=$&nearly rise=1 from=$&release
let vdda_edge_mv = vdda_edge * 1e3
let vdda_recover_ns = (recovered - release) * 1e9
print vdda_edge_mv vdda_recover_ns

* Check every bit in both reads. Q must hold the 0 of row 0 from sleep entry
* to the read edge, so that the wake read has a rise to time, and must end on
* the 1 of row 15. Every waveform starts as a single 0, so one that was not
* simulated keeps length 1 and is reported.
let asleep = (time ge sleeprise) and (time le readedge)
let missing = 0
let wrong = 0
let lost = 0
let bit = 0
while bit < 16
  set b = "$&bit"
  let out = 0
  let out = v(q{$b})
  let cell = 0
  let cell = v(xdut.xarray.x15_{$b}.s)
  if (length(out) lt 2) or (length(cell) lt 2)
    echo "Error: bit $b has no waveform of Q or of its cell in row 15"
    let missing = missing + 1
  else
    if vecmax(out * asleep) gt half
      let wrong = wrong + 1
    end
    if out[length(out) - 1] lt half
      let wrong = wrong + 1
    end
    if cell[length(cell) - 1] lt half
      let lost = lost + 1
    end
  end
  let bit = bit + 1
end
if missing eq 0
  let read_errors = wrong
  let flips = lost
  print read_errors flips
end

* Time the last rise of each Q after the read edge, so that a bit which
* bounces counts when it settles. A wrong read leaves wake_ns unset.
if (missing eq 0) and (wrong eq 0) and (lost eq 0)
  let last = 0
  let bit = 0
  while bit < 16
    set b = "$&bit"
    let valid = -1
    meas tran valid when v(q{$b})=$&half rise=last from=$&readedge
    if valid lt readedge
      echo "Error: q$b has no rise after the read edge"
      let missing = missing + 1
    end
    if valid gt last
      let last = valid
    end
    let bit = bit + 1
  end
  if missing eq 0
    let wake_ns = (last - release) * 1e9
    print wake_ns
  end
else
  echo "wake_ns is not set, because of missing waveforms or read errors"
end
