set coupling {label {a garbled record} command {hoads coupling} pairs {Ld1 Lb1 0.59} self {} checks {}}
