* the reference as a plain resistor and capacitor, for the model's block decks
.subckt baize_refz p vss
rref p vss 141k
cref p vss 6.5p
.ends baize_refz
