#!/bin/sh
# CPU seconds of the ngspice process that runs this script through its shell command

# The script is a child of ngspice, or of the shell that ngspice starts, so walk up until the
# process is ngspice itself. Its own times are read, because ngspice reports only elapsed time.
pid=$$
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm 2>/dev/null)" != ngspice ]; do
  pid=$(sed 's/.*) //' /proc/$pid/stat | cut -d ' ' -f 2)
done
if [ "$pid" -le 1 ]; then
  echo "cpu_seconds: no ngspice process above $$" >&2
  exit 1
fi

# utime and stime are fields 14 and 15, that is 12 and 13 after the command name
sed 's/.*) //' /proc/$pid/stat | awk -v tick="$(getconf CLK_TCK)" '{ printf "cpu_s = %.1f\n", ($12 + $13)/tick }'
