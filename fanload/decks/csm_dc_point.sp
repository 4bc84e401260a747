* block ${block}
${alters}
${command}
${measures}
destroy all
