# Listed misses

The test cases below fail and are kept as expected failures (pytest xfail with strict=True), so that CI stays green
while each stays visible. A case that starts to pass fails CI until it is taken off this list.

| test | seen | reason |
|---|---|---|
| tests/test_passives.py::test_sheet_corners_and_temperature_match_ngspice[sky130-xhigh_po] | At the low corner and 125 C the kit's terms give 0.679 of the nominal 27 C resistance, while ngspice gives 0.850, the corner ratio alone. | The body of sky130_fd_pr__res_xhigh_po is a behavioural resistor, and ngspice applies no temperature coefficient of its model card (tc1 = -2.47e-3/K at the nominal sheet) to it. The hand model keeps the card's coefficient. A design that needs a temperature-stable resistor on SKY130 uses high_po, whose terms ngspice does apply. |
