* Power check, macro supply power and read data

* supply of the macro
meas tran supply find v(vddm) at=44n
let half = supply / 2

* eight cycles from the edge at 44 ns
meas tran supply_current avg i(vddm) from=44n to=204n
let power_uw = -supply_current * supply * 1e6

* expected bits 0 and 1 of the reads, 0x5555, 0xAAAA, 0x5555 and 0xAAAA
compose expect values 1 0 0 1 1 0 0 1

* Sample bits 0 and 1 10 ns after each measured read edge. Every sample
* starts at -1 V, so that one which fails is reported as an error and leaves
* the error count unset.
let wrong = 0
let missing = 0
foreach read 1 2 3 4
  let sample = 34n + 40n * $read
  foreach bit 0 1
    let index = 2 * ($read - 1) + $bit
    let q{$bit}_read{$read} = -1
    meas tran q{$bit}_read{$read} find v(q$bit) at=$&sample
    let level = q{$bit}_read{$read}
    if level lt -0.5
      echo "Error: q$bit has no sample in read $read"
      let missing = missing + 1
    end
    if (level gt half) ne expect[$&index]
      let wrong = wrong + 1
    end
  end
end
if missing eq 0
  let read_errors = wrong
  print power_uw read_errors
else
  echo "Error: the power figures are not set, $&missing samples are missing"
end
