echo "ibdel begin ${index}"
${alters}
alter cload ${load}
tran ${step} ${stop}
let pulled = v(pull)*(v(${output})-v(rail))
meas tran charge_1 integ pulled from=${first} to=${second}
meas tran charge_2 integ pulled from=${second} to=${stop}
echo "ibdel point ${index} $$&charge_1 $$&charge_2"
