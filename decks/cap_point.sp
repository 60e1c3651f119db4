echo "ibdel begin ${index}"
${alters}
alter cload ${load}
tran ${step} ${stop}
meas tran charge_1 integ i(v${pin}) from=${first} to=${second}
meas tran charge_2 integ i(v${pin}) from=${second} to=${stop}
echo "ibdel point ${index} $$&charge_1 $$&charge_2"
