* ----------------------------------------------------------------------------
* viomonitor_sources.sp    common-centroid PMOS source array on vbp
* ----------------------------------------------------------------------------
.subckt viomonitor_sources cpo cpi pa1 pi1 pr1 pa2 pi2 pr2 pa3 pi3 pr3 pa4 pi4 pr4
+ pa5 pi5 pr5 pa6 pi6 pr6 pa7 pi7 pr7 vbp vdda wb=72 lb=18 ws=36.6 ls=9.2

* Every unit is one 10 uA source with its own instance, so each takes its own
* mismatch draw. wb and lb size the units of the conveyor and slices 1 to 3,
* which share the vbp diode's geometry. ws and ls size those of slices 4 to 7,
* a quarter of the area, and w=36.6 l=9.2 carries the big unit's current
* within 0.21% at tt, ss_cold and ff_hot with both drains at one voltage. With
* each unit behind its own cascode in the converter, the model's
* characterisation reads -0.08%, -0.43% and +0.09%.
*
* Instances follow the placement, four rows of fourteen. Each pair of rows is
* point-symmetric about its centre, so every group of even count has its
* centroid there, and the single units sit in the four middle places. C5 is
* the conveyor's output source (cpo), C2 its drain source (cpi), and Ak, Ik
* and Rk are slice k's pedestal and first reference, transfer pedestal and
* second reference.
*
*   row 1   C5 A1 A2 R1 A3 C2 I1 I2 R2 A1 A2 A3 R3 C5
*   row 2   C5 R3 A3 A2 A1 R2 I3 C5 C2 A3 R1 A2 A1 C5
*   row 3   A4 A5 R4 A6 A7 R5 I4 I5 R6 A4 A5 A6 A7 R7
*   row 4   R7 A7 A6 A5 A4 R6 I6 I7 R5 A7 A6 R4 A5 A4

* row 1
XCO1   cpo   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XA11   pa1   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XA21   pa2   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XR11   pr1   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XA31   pa3   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XCI1   cpi   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XI1    pi1   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XI2    pi2   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XR21   pr2   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XA12   pa1   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XA22   pa2   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XA32   pa3   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XR31   pr3   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XCO2   cpo   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}

* row 2
XCO3   cpo   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XR32   pr3   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XA33   pa3   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XA23   pa2   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XA13   pa1   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XR22   pr2   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XI3    pi3   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XCO4   cpo   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XCI2   cpi   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XA34   pa3   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XR12   pr1   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XA24   pa2   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XA14   pa1   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}
XCO5   cpo   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*(wb+0.29)} ps={2*(wb+0.29)}

* row 3
XA41   pa4   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XA51   pa5   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XR41   pr4   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XA61   pa6   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XA71   pa7   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XR51   pr5   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XI4    pi4   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XI5    pi5   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XR61   pr6   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XA42   pa4   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XA52   pa5   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XA62   pa6   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XA72   pa7   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XR71   pr7   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}

* row 4
XR72   pr7   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XA73   pa7   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XA63   pa6   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XA53   pa5   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XA43   pa4   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XR62   pr6   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XI6    pi6   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XI7    pi7   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XR52   pr5   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XA74   pa7   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XA64   pa6   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XR42   pr4   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XA54   pa5   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
XA44   pa4   vbp  vdda vdda sky130_fd_pr__pfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}

.ends viomonitor_sources
