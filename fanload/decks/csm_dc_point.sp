* gate ${i} at ${vg} V
alter Vgate dc=${vg}
dc Vout ${first} ${last} ${step}
${measures}
destroy all
