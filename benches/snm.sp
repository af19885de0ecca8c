* snm probe
.include $ROOT/spice/pair.spice
xp vdd mid 0 vdd vdd mid mid 0 0 pair
vs vdd 0 {vdd}
vm mid 0 {vdd/2}
.control
op
print v(xp.xu.q) v(xp.xl.qb)
echo "hold_snm_mv = $&v(xp.xu.q)"
.endc
.end
