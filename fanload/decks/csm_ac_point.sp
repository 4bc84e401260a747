* bias ${block}: ${bias} V
${lines}
