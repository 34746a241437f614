* Column supplies, reference and bias pins

* supplies and reference
vvdda vdda 0 {vdd}
vvss vss 0 0
vvddl vddl 0 {vddl}
iiref vdda iref 5u
vvref vref_source 0 1.0
rvref vref_source vref 1k noisy=0

* static bias trim, code 16
vbt0 bt0 0 0
vbt1 bt1 0 0
vbt2 bt2 0 0
vbt3 bt3 0 0
vbt4 bt4 0 {vddl}

* binary digit of a trim code, 0 or 1
.func digit(c, weight) {floor((c + 0.5)/weight) - 2*floor((c + 0.5)/(2*weight))}
