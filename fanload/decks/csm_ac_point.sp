* bias ${i}: gate ${vg} V, output ${vout} V
alter Vgate dc=${vg}
alter Vout dc=${vout}
alter Vgate acmag=0
alter Vout acmag=1
ac lin 1 ${frequency} ${frequency}
let cout_${i} = -imag(i(Vout)) / (2 * pi * ${frequency})
echo "cout_${i} = $$&cout_${i}"
destroy all
alter Vout acmag=0
alter Vgate acmag=1
ac lin 1 ${frequency} ${frequency}
let cmiller_${i} = imag(i(Vout)) / (2 * pi * ${frequency})
echo "cmiller_${i} = $$&cmiller_${i}"
destroy all
