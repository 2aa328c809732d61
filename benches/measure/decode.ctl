* Decode check, wordline pairs against the address

* threshold from the supply of this corner
meas tran supply find v(vdd) at=2n
let half = supply / 2

* check that every wordline was simulated
let missing = 0
foreach line rwl rwlb wwl wwlb
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let wave = 0
    let wave = v({$line}{$row})
    if length(wave) lt 2
      echo "Error: $line$row has no waveform"
      let missing = missing + 1
    end
  end
end

* judge each cycle from its rising edge to the next, so a glitch after the falling edge counts
let errors = 0
let highest_unselected = 0
let lowest_selected = supply
let cycle = 1
while cycle lt 33
  let count = cycle + 1
  meas tran edge when v(clk)=$&half rise=$&count
  let stop = edge + 19.5n
  let address = floor((cycle - 1) / 2)
  let writing = cycle - 2 * floor(cycle / 2)
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran read_peak max v(rwl$row) from=$&edge to=$&stop
    meas tran write_peak max v(wwl$row) from=$&edge to=$&stop
    meas tran read_dip min v(rwlb$row) from=$&edge to=$&stop
    meas tran write_dip min v(wwlb$row) from=$&edge to=$&stop
    let read_level = read_peak
    if supply - read_dip gt read_level
      let read_level = supply - read_dip
    end
    let write_level = write_peak
    if supply - write_dip gt write_level
      let write_level = supply - write_dip
    end
    let selected = $row eq address
    let read_wanted = selected and not writing
    let write_wanted = selected and writing
    if (read_level gt half) ne read_wanted
      let errors = errors + 1
    end
    if (write_level gt half) ne write_wanted
      let errors = errors + 1
    end
    if read_wanted
      if read_level lt lowest_selected
        let lowest_selected = read_level
      end
    else
      if read_level gt highest_unselected
        let highest_unselected = read_level
      end
    end
    if write_wanted
      if write_level lt lowest_selected
        let lowest_selected = write_level
      end
    else
      if write_level gt highest_unselected
        let highest_unselected = write_level
      end
    end
  end
  let cycle = cycle + 1
end

if missing eq 0
  let unselected_mv = highest_unselected * 1000
  let selected_mv = lowest_selected * 1000
  print errors unselected_mv selected_mv
else
  echo "Error: the decode figures are not set, $&missing wordlines have no waveform"
end
