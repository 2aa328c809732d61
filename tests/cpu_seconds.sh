# CPU seconds from the output of bash's times builtin: the user and system
# time of the waited-for children, on its second line, summed and truncated.
# Prints nothing and returns 1 for a garbled or missing record.
cpu_seconds_of() {
  awk 'NR == 2 {
      if (NF != 2) exit 1
      total = 0
      for (i = 1; i <= 2; i++) {
        if ($i !~ /^[0-9]+m[0-9]+(\.[0-9]+)?s$/) exit 1
        split($i, part, "m"); total += part[1] * 60 + part[2]
      }
      printf "%d\n", total; found = 1
    }
    END { if (!found) exit 1 }' "$1"
}
