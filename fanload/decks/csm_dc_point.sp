* gate ${i} at ${vg} V
alter Vgate dc=${vg}
dc Vout 0 ${vdd} ${step}
${measures}
destroy all
