echo "ibdel begin ${index}"
meas tran current find i(v${side}_on) at=${stop}
meas tran gate_charge integ i(v${side}_gate) from=0 to=${stop}
meas tran drain_charge integ i(v${side}_drain) from=0 to=${stop}
meas tran switch_charge integ i(v${side}_switch) from=0 to=${stop}
echo "ibdel point ${index} $$&current $$&gate_charge $$&drain_charge $$&switch_charge"
