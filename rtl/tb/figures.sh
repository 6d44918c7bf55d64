# Shell helpers of the logic test runners, sourced by them

fail() {
  echo "${0##*/}: $*" >&2
  exit 1
}

# figure NAME LOG DONE: NAME's value from LOG, only if the simulation printed its DONE line
figure() {
  grep -q "^$3" "$2" || fail "no '$3' line in $2, so the simulation did not finish"
  value=$(sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9]*\(\.[0-9]*\)\{0,1\}\)\$/\1/p" "$2")
  [ "$(printf '%s\n' "$value" | grep -c .)" -eq 1 ] || fail "no single '$1' line in $2"
  echo "$1 = $value"
}
