* scoria-buffer bench environment

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref dc 10u

* trim pins, each from a DC level through 1 kOhm (the deck sets code)
vtrim3 trim3_drive 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2_drive 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1_drive 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_drive 0 dc {vdd*(code-2*floor(code/2))}
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* enable pin, held high through 1 kOhm
ven en_drive 0 dc {vdd}
ren en_drive en 1k

* source impedance, sampling switch and capacitor
.include signal_path.inc
