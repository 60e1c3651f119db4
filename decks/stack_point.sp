echo "ibdel begin ${index}"
${currents}
let overlap = @m.x${side}_off.x${device}.m${model}[cgdo]
echo "ibdel point ${index} ${values} $$&overlap"
