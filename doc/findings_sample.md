Written by `make findings-sample` from the findings.md of the main job (`make calibrate`), and not edited.

# Findings

Calibration of `tests/cases/standin/outside.csv` (SHA-256 `8ba12e056ad07d9a40eb037c9fef2983799fd9429b87acac876853db6d48b021`) on met1. Scale factors are against the tech LEF's nominal values.

## Calibrated point

| Axis | Calibrated | Sigma |
|---|---|---|
| C_si | 1.199 x nominal | 0.00120 x nominal (0.10 %) |
| R_si | 0.607 x nominal | 0.00333 x nominal (0.55 %) |

The sigma is the bootstrap spread over the 100 samples at point outside in `tests/cases/standin/samples.csv` (1000 resamples).

| Type | D_si (measured median) | Surface at (C_si, R_si) | Residual | Residual |
|---|---|---|---|---|
| I | 624.8 ps | 624.3 ps | -0.5 ps | -0.08 % |
| II | 2988.5 ps | 2986.6 ps | -2.0 ps | -0.07 % |
| III | 2959.8 ps | 2962.4 ps | 2.6 ps | 0.09 % |
| IV | 9567.4 ps | 9568.5 ps | 1.1 ps | 0.01 % |

## Nearest corner

| Corner | C | R | Distance from (C_si, R_si) |
|---|---|---|---|
| nominal | 1.000 x nominal | 1.000 x nominal | 0.4403 x nominal |
| Cmax (nearest) | 1.170 x nominal | 0.780 x nominal | 0.1752 x nominal |
| Cmin | 0.830 x nominal | 1.220 x nominal | 0.7153 x nominal |
| RCmax | 0.920 x nominal | 1.250 x nominal | 0.7007 x nominal |
| RCmin | 1.080 x nominal | 0.750 x nominal | 0.1858 x nominal |

Distances are Euclidean in (C, R) scale space. Corners within 1e-09 x nominal of the least distance are named together.

## Inside or outside the corners

The corners span a hull with vertices Cmin, RCmin, Cmax and RCmax (counter-clockwise in (C, R)). The point lies **outside**, 0.1731 x nominal from the hull's boundary, nearest to the edge from RCmin to Cmax.
A point within 0.0010 x nominal of the boundary, on either side, reads on the boundary.

## Period error at every corner

Each error is (D at corner - D_si) / D_si, with D at corner from the corner sweep with nominal devices and D_si the measured median. A max corner serves setup checks and is optimistic where its error is negative. A min corner serves hold checks and is optimistic where its error is positive. Nominal has no role.

| Corner | Role | Type I | Type II | Type III | Type IV |
|---|---|---|---|---|---|
| nominal | none | -5.82 % | -9.17 % | -11.71 % | -2.12 % |
| Cmax | max | -0.72 % (optimistic) | +0.41 % | -0.73 % (optimistic) | +4.62 % |
| Cmin | min | -10.96 % | -19.48 % | -23.06 % | -11.18 % |
| RCmax | max | -8.01 % (optimistic) | -12.11 % (optimistic) | -16.10 % (optimistic) | -1.36 % (optimistic) |
| RCmin | min | -3.64 % | -6.58 % | -7.49 % | -4.07 % |

## Long-wire margin

The margin of a 3000 um wire at each corner is type IV's own signed period error. It is optimistic where it is negative at a max corner or positive at a min corner. The slopes are taken only between neighbouring lengths at the same width, over the difference of the two lengths, because one line through every length gives the wrong sign for the longest wire.

| Corner | Role | Margin (3000 um, type IV) | Sign | Slope I to II (100 um to 1000 um) | Slope II to IV (1000 um to 3000 um) |
|---|---|---|---|---|---|
| nominal | none | -2.12 % | no role | -3.73 %/mm | +3.52 %/mm |
| Cmax | max | +4.62 % | safe | +1.26 %/mm | +2.10 %/mm |
| Cmin | min | -11.18 % | safe | -9.47 %/mm | +4.15 %/mm |
| RCmax | max | -1.36 % | optimistic | -4.55 %/mm | +5.37 %/mm |
| RCmin | min | -4.07 % | safe | -3.26 %/mm | +1.26 %/mm |

## Most optimistic errors

| Role | Corner | Type | Error |
|---|---|---|---|
| max (setup) | RCmax | III | -16.10 % |
| min (hold) | none optimistic | | |

## Scribe-line pair

No scribe-line pair was given (`--scribe-c C --scribe-r R`).

## Fit table

D = k1 R + k2 C + k3 R C + k4, with R and C as scale factors against nominal.

| Type | k1 | k2 | k3 | k4 | Condition number |
|---|---|---|---|---|---|
| I | 6.2 ps | 197.2 ps | 3.4 ps | 381.6 ps | 296.3 |
| II | 97.7 ps | 1961.2 ps | 293.2 ps | 362.7 ps | 296.3 |
| III | 43.1 ps | 2043.4 ps | 148.2 ps | 378.7 ps | 296.3 |
| IV | 342.9 ps | 5761.6 ps | 2968.8 ps | 292.4 ps | 296.3 |

| Type | Corner | Simulated | Fitted | Residual | Residual |
|---|---|---|---|---|---|
| I | nominal | 588.4 ps | 588.4 ps | 0.0 ps | 0.00 % |
| I | Cmax | 620.3 ps | 620.3 ps | 0.0 ps | 0.00 % |
| I | Cmin | 556.3 ps | 556.3 ps | 0.0 ps | 0.00 % |
| I | RCmax | 574.7 ps | 574.7 ps | 0.0 ps | 0.00 % |
| I | RCmin | 602.0 ps | 602.0 ps | 0.0 ps | 0.00 % |
| II | nominal | 2714.5 ps | 2714.8 ps | 0.4 ps | 0.01 % |
| II | Cmax | 3000.9 ps | 3001.1 ps | 0.2 ps | 0.01 % |
| II | Cmin | 2406.4 ps | 2406.6 ps | 0.2 ps | 0.01 % |
| II | RCmax | 2626.7 ps | 2626.3 ps | -0.4 ps | -0.01 % |
| II | RCmin | 2792.0 ps | 2791.6 ps | -0.4 ps | -0.01 % |
| III | nominal | 2613.3 ps | 2613.5 ps | 0.1 ps | 0.01 % |
| III | Cmax | 2938.3 ps | 2938.4 ps | 0.1 ps | 0.00 % |
| III | Cmin | 2277.4 ps | 2277.5 ps | 0.1 ps | 0.00 % |
| III | RCmax | 2483.2 ps | 2483.0 ps | -0.1 ps | -0.01 % |
| III | RCmin | 2738.1 ps | 2738.0 ps | -0.1 ps | -0.01 % |
| IV | nominal | 9364.1 ps | 9365.7 ps | 1.6 ps | 0.02 % |
| IV | Cmax | 10009.3 ps | 10010.2 ps | 0.9 ps | 0.01 % |
| IV | Cmin | 8498.2 ps | 8499.1 ps | 0.9 ps | 0.01 % |
| IV | RCmax | 9437.5 ps | 9435.8 ps | -1.7 ps | -0.02 % |
| IV | RCmin | 9178.5 ps | 9176.8 ps | -1.7 ps | -0.02 % |

## Layer RC

The SPEF of each oscillator carries its met1 wire at its own width, scaled by R_si and C_si. `layer_rc.tcl` carries one value per layer, at the layer's minimum width, so a wider wire routed by a flow that sources it is given the minimum-width value.

| Written to | Width | Types | R | C |
|---|---|---|---|---|
| SPEF | 0.14 um | I, II and IV | 0.5421 ohm/um | 0.10159 fF/um |
| SPEF | 0.28 um | III | 0.2711 ohm/um | 0.10592 fF/um |
| `layer_rc.tcl` (`set_layer_rc -layer met1`) | 0.14 um | every wire | 5.4210e-04 kohm/um | 1.0159e-04 pF/um |

## Verdict

The nearest corner is Cmax, 0.1752 x nominal from (C_si, R_si). The point lies outside the span of the corners, 0.1731 x nominal beyond the edge from RCmin to Cmax. Of the max corners, RCmax is the most optimistic for setup checks, because it puts type III's period 16.10 % below silicon's. No min corner puts any type's period above silicon's, so none is optimistic for hold checks.

## Inputs

The scale factors apply to met1. They multiply the layer's nominal values from the tech LEF at each oscillator width:

| Width | R | C | Types |
|---|---|---|---|
| 0.14 um | 0.892857 ohm/um | 0.084743 fF/um | I, II, IV |
| 0.28 um | 0.446429 ohm/um | 0.088352 fF/um | III |

Each stage wire climbs from the cells' pin layer li1 through mcon at both ends, 9.3 ohm a stack from the tech LEF's cut resistances, which the scale factors leave at nominal.

The oscillators were simulated with ngspice-45 on section tt of the device models, at 1.8 V and 25 C. Project files are named relative to the project root and kit files under `$PDK_ROOT`.

| Input | File | SHA-256 |
|---|---|---|
| kit descriptor | `kits/sky130hd.toml` | `a0f1f8f98bf3f78e26de6bf10602a96ac80d4b9b6f38dadd9b8a28910a2fc957` |
| typical Liberty, for supply and temperature | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` | `8e78e14442062dba34d414fca6490b2f6b96038d4510d1438ca44fee31487135` |
| corner spec | `corners/sky130hd.toml` | `078801b29f6f37d48e594a67f158f2cca297c7fbd5d0dcacffc3ab8f17e8b4f7` |
| tech LEF | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef` | `5de46c6f7c2cf82599b93d30a6459465f770f63c85b36182c672782219938519` |
| device models | `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` | `c1c0e4950016db2cf5fb1ad3fbf4e1adcdefa8a0c02b75747114de0e87d63a8b` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice` | `1079c5af023f59628e61e4749be70e94d165c9dde71b93b8da63cbf7a857f35f` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice` | `bc2401ac75547b56a48cf11c1ab5dedb37c72d518a8ef3d5abf5d2cdea083be6` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice` | `74a1f0933e3220061816ba11b15a2192760a1c95e250e67ffd1bde6b8a5e5ae9` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice` | `ac9df6f40a23e46d0aa65268e3006915e6da4e398017b562afbd17ce1d9e171f` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice` | `18be82d04a5a300410475eda3bb4f569b2fe092d9accdc4215ec7179b1894f18` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice` | `dddf98199f127049c8f4386ee3e2e173a9098d0a4916be93055eb394d2a4555d` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice` | `afdcf7595bee58671b42d06647dc525da132e03d0891589d86af296f93bdaebf` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice` | `d406fec360a7a35e473b7ce260c5b5f0ad75c95faa26d1d24fb2aa32d2f1ae6f` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice` | `c31dc25abbb8948f2cbc0173e2dcd6eeaabb621d8d3aa7f017c15a89486293df` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice` | `a1855dbd79d8a8aa1335aa4b99086c14a629bca1cf77250313bf6aa9719a72b9` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice` | `011048865bed73bcc169cd4639ad1a338201e7f8f5bc263e05ea4e4371054f09` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice` | `ebda8ffaa57a68df4b9e467b927ba95515c2a802a01458d67affca3da177c4f1` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_01v8_hvt__tt.pm3.spice` | `9b3044a9ac8e0c39f63e573b02fb73f7e34991ee94b697b2be796f756651f5e7` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_01v8_hvt__mismatch.corner.spice` | `bd03b8f948e853b950f409720ccc1012addf109f39f1f69511d821237d4a60b0` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/corners/all.spice` | `21ee7816c26f8ad057ad5eecc2e0b6de35c6e7a4b679e7effaac1cb83c967873` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/sonos_p/begin_of_life/mm.spice` | `051c18598854776f43ec7194503d4d8046e768ac78d3a0012c6ef697e6de0a8b` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/sonos_e/begin_of_life/mm.spice` | `8a4c2d8b90947a09aa671c7336345c3d26f72d668991ef9034e7c003a34d8873` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__diode_pd2nw_11v0.model.spice` | `3134e9ffc310d89e29ce5356b7b55d71f3a47ae4b7517ec5f66d0ca606ccdf18` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__diode_pd2nw_11v0_no_rs.model.spice` | `768e5990e071efeb43a39afb5d8c96b97770e73365b21438c38d1f88324830a6` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pd2nw_11v0_100.model.spice` | `81949e8a3832577373fe5889135ef412655d8c9b66e7778f4b57e5db6ae83ffb` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pd2nw_11v0_200.model.spice` | `ac2d2c6c781eb31bae49ec1bc26816c6181f59e861e0f83c087eec2a0ba37894` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pd2nw_11v0_300.model.spice` | `16674f438a0df89c527c34b97ee83be575edf283e200bb14f2b4769f75a78cb6` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__diode_pw2nd_11v0.model.spice` | `47c33e82bd01f8a5419bc08d7de023c220d836f48c47c82be60d95fb8c84487f` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__diode_pw2nd_11v0_no_rs.model.spice` | `994abbe3a243c6b0f8bd30e9b404aa0c061866233c0f25d0fac9a351b4aa1674` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pw2nd_11v0_100.model.spice` | `5f622b163456209f0257634ae856e54187692096c06bed8713e09ef36d6e24c2` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pw2nd_11v0_200.model.spice` | `5e06256cf70877d885f077161b646c54de8bfe4ed63b1bec1f7f7b79ae95ab07` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pw2nd_11v0_300.model.spice` | `a69c18728274760f35d64e0553bff48de8008c3b8935289bdd86a254582c2160` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_var_hvt.model.spice` | `450b49b213811b230d3f3b2e066fd37291f8d76588ecfb9d0d181e016e6e5132` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_var_lvt.model.spice` | `ef07259bd556443e004118ffbfab8f8844f225ecfffb29252e3d1550afeee0d1` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass.pm3.spice` | `065c3a36cd891edc4cba6f8c6fe5d1318a103e90cb4c3a0c02d20b06abfe3256` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch.pm3.spice` | `634af21934ab8f0838888ca695fea99b73b23136b5dc998a68c8bd40cf837f11` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_latch.pm3.spice` | `a71d8e707ff90f4ee23cfe84c1c660f6c50609ce320c3602573bb646ac510978` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass_flash.pm3.spice` | `484f90f58677ce58e6cf0a46513275618ec61369aef7b684bd7b12c8ef56a2c0` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_g5v0d10v5.pm3.spice` | `cc1cd3b324345059e5d21abf48c731ba740ad1d5b7ac073ec015ba2817b8ae1c` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_lvt.pm3.spice` | `0bb1e7a3df76f120ba9b3afaaf125eab8c7c112d9fe0f62e0759ac0cd0c4626f` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8.pm3.spice` | `dd1d04c190d31692e149c9a59f0901a6e9ea2666e43f842178d329ec840ccb8d` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8.pm3.spice` | `089d6c9a4cc5fc7aa4cc2da6ed62fe843cdc4e387faa92efb59f7681c5d785b7` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_mvt.pm3.spice` | `c1994983307665666126446655157fc4cf458a5e43b464bd74e1a12e6e9b790c` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/corners/tt/legacy.spice` | `2caca3b0a86b42d6ac6d06a8e7615f4ad8ef442b8bcec1bea9f8ad969901a106` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_nfet_01v8__tt.corner.spice` | `2fe2461e85a325fc5856da7b47cfd98333af4c7a8c1efa036c7af414e568d77d` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_nfet_01v8.pm3.spice` | `b00978da581468871971827a5d635440c7df9b7648ee52ba3dd8b8f26da64d80` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/corners/tt/nonfet.spice` | `c2a2e6dd1e718f3e6e21ee7e97ec3d31a711df9205703e5224d9d5e99df5c8f9` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/corners/tt/rf.spice` | `9bba9a4521426fb265d6f403e8c2ac8afd0673ffbcbde66003d19679f3f589e0` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_b__tt.corner.spice` | `0cdef6b84f4779b97623b2dab53f5a51b97128e46906bb088fcc1960bfbc5ac2` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_b.pm3.spice` | `b3eca56bef28f3478720070144fd6d9a96dfeba2f8929033958f6debb54d31d2` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_lvt_b__tt.corner.spice` | `d48d5b1be4fe96b97e80115b25e38d1a5d324cb5b817faceabe2f364df9e4b77` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_lvt_b.pm3.spice` | `188171b49208b7c63a8f265d97cc96c73398735610ef05ee9f6d322cbd45a1c7` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_g5v0d10v5_b__tt.corner.spice` | `120c2c096ff8702947b7f8593a0591cb66cd2a7228f97d97068e68c9ded393d3` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_g5v0d10v5_b.pm3.spice` | `31414444562c296ec69fa20e871e18f09a796417d6fa268027f7196c12ac64ef` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_b__tt.corner.spice` | `06457396b67c95ffa49b13984171e9d4c3ac58b0f31a329d5f936a9f4a6052ee` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_b.pm3.spice` | `e5ed14af71ad71967109753d727cf47125a8d5f3b049f130cf9201aac8625e3c` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8__mismatch.corner.spice` | `ca52edda038b4cf56f39c9a6335d91bccabb4a3b12b6f98895060c4b37d68a98` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_lvt__mismatch.corner.spice` | `f199d4f4e906ba3939aebe2a06752fd24bc749b61332fcdc5f69d7954b5372b4` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_g5v0d10v5__mismatch.corner.spice` | `29cf2ce6e1910f3c58dd74300ff330ea918053384a29652db134367c110584bb` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8__mismatch.corner.spice` | `329b992466fa736b42ee32d5f15fc163410f7745bc57a9aa57a77bb732dfaaab` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_mvt__tt_discrete.corner.spice` | `cf21900fade43a2e9040d15c69d07a2e5705a87b5909894ff3f9673c5dc99bf5` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8_mvt.pm3.spice` | `0ce88958b752e4311cee9119a34d606a2883022134d35f99e679b92d7603d5b1` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_mvt__mismatch.corner.spice` | `4be07e841b5c0e6534c25b823133aaa1b9f9689afdd780b66305e82a4460f636` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice` | `658f71e2e534f48984ca055aa3c73982dedc3e52abdaf16b324576dc0fdb62ac` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch__mismatch.corner.spice` | `2fa340dc33350ac2aefedccc380019570a23ac0ad03d269817f8c8ac21cf9749` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass__mismatch.corner.spice` | `6211325195acde110081a7ebe0485df31921a5185a9d2147f5e616e1985aec55` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass_flash__mismatch.corner.spice` | `3e1ac9dc32bad9a21b4ca34bc3c9d3d3f63f0458feed4b74a3ee30126c5faebc` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_latch__mismatch.corner.spice` | `8538ce99191b69de8bf38dc87eab0366245322ade8501908c21fb74496219430` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass_lvt__tt.corner.spice` | `9f736cd439c64f0a1b49348e54fb6f023ecaab4708d97f8475c8a0e74cd4672e` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass_lvt.pm3.spice` | `a19185ab805a9bb542c911fc9e3184406b8b173c8f49caa52beaa09a83ba466b` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice` | `824e6e0c321f3c8be8d6d61b343124bff1b52f692354b73b542d37df5b208cbf` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice` | `6fdcd3241206ee569767c2056d29c26e8b6deb63680c84ab3368aa3f3fc5c5c4` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice` | `8857d79fd6ff76382e41703fa80608c3ec580ed93bf5dc21a82b4438cb0891f7` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__cap_vpp.model.spice` | `818e82fe6cd34020f2871fc527a9b1b264633ea9d77a03a98e78325acba8ba02` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_l1m1m2_noshield.model.spice` | `75c89ac6b817329916242a2f76c150a51648cbe231d12be6bd486c80b74b2b10` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_l1m1m2_noshield.model.spice` | `ef5f762609aaf8d878f53243750be327b49dcae13e85ea513f8f231e6e75f823` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2_noshield.model.spice` | `a692e84e822e06a13a80248817039662b32bd70574bab120dd331d3aeaf860cc` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield.model.spice` | `5ada599ddd709e0b505fe9e1ba49d0c898c039ea9b1f78929845f68cf378b164` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_shieldl1.model.spice` | `e82ab695db790c216d21cce02af5a92746e594f19baa2b41efafa52fd1423ae5` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_shieldl1.model.spice` | `a304e161002b025b2b4f2711136e82bf60daf886f44ebd64e2dc21848f8ac24d` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_shieldl1.model.spice` | `745d07ac45743c842835d99135bb794c2b761791bddec837aea845c9192cdd6a` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_l1m1m2_shieldpo_floatm3.model.spice` | `e9e21bc894b057eae0f9ba097f264def5812fb023a0dcc7e191ef419acd08c85` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_l1m1m2_shieldpo_floatm3.model.spice` | `ec9dd0a27839742020eccd8d029af42b7a136cbe03612924ea3600ebec5fbbac` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2_shieldpom3.model.spice` | `1756a8075100188aa14e7ea7aa4ebfe5aaf7d952686f4697328de664552d51bc` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3.model.spice` | `89d37d413cfd05ebe4c8ef4f991d87988d32a241c1337cbf2631d0c8ca7bc897` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_l1m1m2_noshield_o1.model.spice` | `7f0bf5a9d06a65f5b5a8ccffef993314d67f1446a88ef1d28de7da07516b7a85` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_l1m1m2_noshield_o1.model.spice` | `75805b32c6eda8e4a2cf99ce8576665e5cd607a03965f0fab4a710e3542cb114` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_noshield.model.spice` | `58dbfb2f99a6c018f92f8fcd2b858d7d2557bbb72853f2403429844d3677c382` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield_o2.model.spice` | `077635061076a7424deed26a8287c04463d109c7dade8bd69cc448aeb0e24c94` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield.model.spice` | `cb18395a9663de9c78cc5b68bd04dc09af0ae955776296f11ed19727a90f51b1` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield.model.spice` | `6933291234a614ec15ecc414ad200d768a6071de4582aeca90d240e6d540cbd2` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_noshield.model.spice` | `dcb7be8ab25bdbd713af1a05d83917087fd8fd84df87d0c358a85d1ed3b0a467` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__cap_vpp_only_mos.model.spice` | `7daca9f9743d93a489160eaba60c56bae4bd943a11f2cb08126459cdaea42972` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield_o1nhv.model.spice` | `6f58199124ce1837e16d31732dea4cc4d1ce0f90901e4c9af71eaad0ec540dd8` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield_o1phv.model.spice` | `35e9d616992a0daa28f585db8c62c46ddcdf903d36d4bba021f81562055cd1c5` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__cap_vpp_only_p.model.spice` | `80cf9e98c6d05ff23f90312be6cd93c0ad3f83035ec685949ff70d0ad008f371` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3m4_shieldm5.model.spice` | `4298c99e69fc2d2002c60c0c8cdf2433473523b881756bb3ec6caf2f242eca15` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3m4_shieldpom5.model.spice` | `709267ddbf511a083935671e3342abe2b0882eb54408a5f48214a396c067d535` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2m3m4_shieldl1m5.model.spice` | `70921b5bac4f58b95e6c1fb435b61f0df848006772c6ededf2fcf445fda56206` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m4_noshield.model.spice` | `0535b752338e25aaee54a60c9e470c81083ffe5ccbde921c82da69f6414c62fa` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2m3m4_shieldm5.model.spice` | `b8e5ab03db75a9f7094e5afc50cff7bbf7db5d8ae6902d6ece51332ceee3b66d` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_m1m2m3_shieldl1m5_floatm4.model.spice` | `da793ff90e4a0f4c6e391c9df38c4cab8f55fc696caeac53e374299062bc94f8` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1m5_floatm4.model.spice` | `cf72fe1a83b78d6ea4c1e6642ebbeeed4cce2f1576ebacd1877345169338b4a9` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2m3_shieldl1m5_floatm4.model.spice` | `3f66908aeba3f7623e41b53c9a7447b84761b64a7404cdc37fc008fd68711748` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p3x11p8_l1m1m2m3m4_shieldm5_nhv.model.spice` | `2bb6db3a27902e6e3f95c4184f28347650bfdca806fe0a3e5b4f3d658243c060` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p3x11p8_l1m1m2m3m4_shieldm5_nhv__base.model.spice` | `70941ff54f00d092d781acac4f3e9b1b37b9f69cd47206af585edb816e9b8aa2` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3m4_shieldpom5_x.model.spice` | `2c1c793a7a735a73cb660217bfacd2d99488f9783ad7b655bed43085fd940fb4` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p9x06p1_m1m2m3m4_shieldl1_fingercap2.model.spice` | `426e06d06ae9f9622fd78b2d4541498dda35331458a04a68b2f3161d5e979a78` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p7x11p1_m1m2m3m4_shieldl1_fingercap.model.spice` | `574e2bbfa7cd17a8896ef3b5368d83a5be9d5745beecfaad1c6749065945b26e` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p7x21p1_m1m2m3m4_shieldl1_fingercap.model.spice` | `a33318e0ef6424e31d4bdc84bfd3b9b1b7b70666948e7049047f7f9aa1d1a71f` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p7x41p1_m1m2m3m4_shieldl1_fingercap.model.spice` | `d5bbcea2c2037ebc2a18fff481eabf558131c20b0f2ff5412801cf4b4e422af6` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p7x06p1_m1m2m3m4_shieldl1_fingercap.model.spice` | `1d1e7826d37b70c0d713f8c143c622d29ca5339b7393d4f9e7527942323dd00f` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p3x11p3_m1m2m3m4_shieldl1_wafflecap.model.spice` | `3f097889845cac35adee04665a5294bfa76d3913481012ce5281b50bca070e24` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_05p9x05p9_m1m2m3m4_shieldl1_wafflecap.model.spice` | `3ba9ebf584a8d918da8c2e2cd3367d7a4126e987f0b211ce031bcc6315ddd6d4` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_44p7x23p1_pol1m1m2m3m4m5_noshield.model.spice` | `9c51ae7a30dc108b6bfe05847199fb94d4e38d8f8ba3bdaad0bca47d4cf30c69` |
| included by section tt | `$PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__cap_vpp_only_pq.model.spice` | `ec9f9f3796d17696cff4867e62b9d83c2be6564b94f2a62ca4cece1684949cef` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_m1m2m3_shieldl1.model.spice` | `af59c5d1cdbee04d8d6b0288222b8a728feb7059c38eb958449ba78cef57b8bf` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1.model.spice` | `843c72841b193f533d3b9202ef5ed8394600e7a1ae76c9e79f668012a7e57c7b` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2m3_shieldl1.model.spice` | `470feafc452b3cc8c021b81616db38c4644ce8b2fd8458e59f86fe4693034b67` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3_shieldm4.model.spice` | `d061413a098abd3200c8f793cc3d49c0684b694ac92c2a234f9782722d27aa96` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3_shieldpom4.model.spice` | `f89f5926560580da9b4032a7e7b25b287830c8dc5535dd7f6a70f4922fd344e4` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_06p8x06p1_l1m1m2m3_shieldpom4.model.spice` | `1ddbf337f0181395931ae806c62e41f146c3546d4fdbf9f696ad513cdc43964d` |
| included by section tt | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_06p8x06p1_m1m2m3_shieldl1m4.model.spice` | `bac04f2476f5f59ce3d2635012b45e769d30bf9f7e37184670d7880470ba094c` |
| engine deck | `decks/engine.sp` | `6dd128a52f39e169ac04d7545034f921b2e0aa51fcd8a80df2f4dfaa55111ac2` |
| stage estimates | `decks/stage_estimate.toml` | `24fdd976013dcc07ae2f522e6b44655f664e0a4262fa45d77bb219284d2aa31b` |
| oscillator type I | `tests/cases/sky130hd/met1/rosc_type1.sp` | `13a1f1400e5a832df4793a384d7a6d029a06c081c282f9516f042677abae959d` |
| oscillator type II | `tests/cases/sky130hd/met1/rosc_type2.sp` | `0a60ffbad20959bdba2b68cde149a02be3380799defa52b2369efcf914fe5ab3` |
| oscillator type III | `tests/cases/sky130hd/met1/rosc_type3.sp` | `ea22501dad7be170973952ec5f992cdb97ebb5892d5807d6209597b0a44d9dcd` |
| oscillator type IV | `tests/cases/sky130hd/met1/rosc_type4.sp` | `19e6b2cc2b140147b25bb780c0e5ef18d6e99cd5b95ad0ae00f99eaab9b35f7a` |
| extracted cell | `build/extracted/sky130_fd_sc_hd__nand2_4.spice` | `7fcb0a7e8231011e5b7f8f955d9126fddf9c840061d9515e4226df4fd7921abe` |
| extracted cell | `build/extracted/sky130_fd_sc_hd__inv_4.spice` | `838d9e9ac5e039b7845c566b3a6bf7b899588b070dfbccb995bb494790db8003` |
| measured periods | `tests/cases/standin/outside.csv` | `8ba12e056ad07d9a40eb037c9fef2983799fd9429b87acac876853db6d48b021` |
| Monte Carlo samples | `tests/cases/standin/samples.csv` | `1e6bd406b6272c9937eca493c610d494b97c519d1e990a0f9ead92125e5f7d9a` |
