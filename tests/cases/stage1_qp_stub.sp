* First-stage quiescent point stub: x held at a known level through a divider
VDD vdd 0 1.8
R1 vdd {node} 1.245k
R2 {node} 0 0.555k
