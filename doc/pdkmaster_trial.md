# PDKMaster layout trial

## Design

This trial asks whether PDKMaster and its IHP SG13G2 technology package can draw the devices clatchet uses, the 1.2 V low-voltage NMOS and PMOS at L = 0.13 um, as layout that the kit's own KLayout DRC deck accepts. The generator is `scripts/pdkmaster_trial.py`. Its first step draws two single transistors with a contact row on the source and on the drain, and it exports the `inv_x1` inverter from the standard cell library that the technology package builds with c4m-flexcell. Its second step puts PDKMaster's transistors into clatchet's own row template, as described in the section In the row template. Each layout goes to its own GDS file with a top cell of the same name.

PDKMaster names the devices `sg13g2_lv_nmos` and `sg13g2_lv_pmos`. They are drawn on the same layers as the kit's `sg13_lv_nmos` and `sg13_lv_pmos`. Only DRC was run here. No LVS or extraction was run, so this trial says nothing about device recognition.

## Packages

You install the packages into a virtual environment outside the repository, here named `$TRIAL_VENV`, built with Python 3.11.7.

```
python3 -m venv $TRIAL_VENV
$TRIAL_VENV/bin/pip install pdkmaster c4m-pdk-ihpsg13g2 c4m-flexcell
```

| Package | Version |
| --- | --- |
| pdkmaster | 0.12.1 |
| c4m-pdk-ihpsg13g2 | 0.1.3 |
| c4m-flexcell | 0.4.7 |
| pdkmaster-io-klayout | 0.1.8 |
| klayout (Python module, pulled in as a dependency) | 0.30.12 |

The registry served every package that was asked for. The second step also runs clatchet's generator in this environment with the same klayout module, and nothing more was installed for it. The DRC runner used the installed KLayout 0.30.8.

## Generated layouts

The script writes to `build/pdkmaster_trial` unless you give it a folder. That folder lies inside the repository, where the repository's `.gitignore` hides `build/`. The runs recorded here wrote to a folder under `/tmp` instead.

```
$TRIAL_VENV/bin/python scripts/pdkmaster_trial.py build/pdkmaster_trial
```

| Top cell | Device | W (um) | L (um) | Notes |
| --- | --- | --- | --- | --- |
| `lv_nmos` | sg13g2_lv_nmos | 0.74 | 0.13 | Two contacts on each side, gate poly not contacted, no substrate tie |
| `lv_pmos` | sg13g2_lv_pmos | 1.12 | 0.13 | Three contacts on each side, NWell and pSD drawn, no NWell tie |
| `inv_x1` | sg13g2_lv_nmos and sg13g2_lv_pmos | 1.46 and 1.45 | 0.13 | Standard cell with rails, ties and Metal1 pins |

All three layouts were generated without an exception.

## DRC

You run the kit's deck on each file with density checks off and the rule deck kept in one part.

```
$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
    --path=lv_nmos.gds --topcell=lv_nmos --run_dir=drc_lv_nmos --no_density --mp=1 \
    --density_thr=1
```

The same command ran for `lv_pmos` and `inv_x1`. The maximal rule set takes its thread count from `--density_thr`, which defaults to the number of CPU cores, so you add `--density_thr=1` to keep the whole run on one thread. The command first recorded for this trial left that option out. The three layouts were checked again with it and gave the same counts. Each run executed the main and maximal rule sets in the default deep mode, with the off-grid, angle and recommended checks left on. The merged report of each run lists 862 rule categories. Antenna checks are off by default and were not enabled. The counts below are the number of items in each category of the merged `.lyrdb` report that the runner writes.

| Top cell | Rule | Violations | Runner verdict |
| --- | --- | --- | --- |
| `lv_nmos` | LU.b | 1 | Failed |
| `lv_pmos` | LU.a | 1 | Failed |
| `inv_x1` | none | 0 | Passed |

No other rule reported a violation. LU.a and LU.b limit the distance from P+ Activ in NWell to an NWell tie, and from N+ Activ in PWell to a substrate tie, to 20 um (SG13G2 Layout Rules, section 7.2.2). The bare transistors fail only because they carry no tie. Every width, space, enclosure and extension rule passed for both of them. The inverter carries its own ties and passes the whole deck.

## Conclusion

The `inv_x1` inverter that PDKMaster generates is DRC-clean under the kit's deck, while the bare NMOS and PMOS transistors are clean except for one latch-up tie violation each (LU.b and LU.a) because PDKMaster draws them without a well or substrate tie.

## In the row template

### Method

The second step of the script asks whether PDKMaster's transistors can replace clatchet's own inside the row template. It draws `clatchet_inv_x1` with clatchet's generator, imported from the repository root, and removes the Activ, the gate fingers and the source and drain contacts of both device rows together with the pSD of the PMOS. The rings, rails, Metal1 straps, gate head bars and gate head contacts stay. It then places PDKMaster's `sg13g2_lv_nmos` at W = 0.74 um and `sg13g2_lv_pmos` at W = 1.11 um, both at L = 0.13 um, with every layer that PDKMaster draws for them, and merges each layer. The gate centre at x = 0.975 um, the NMOS Activ top at y = 1.46 um and the PMOS Activ bottom at y = 3.16 um are read from the removed shapes. The result is the top cell `tpl_inv_x1_pdkm`. The script prints the boxes it removed and the boxes it placed.

The narrowest finger the template must hold is W = 0.15 um for the NMOS with a 0.225 um PMOS, which clatchet draws as a dogbone. The script registers that inverter as `clatchet_inv_w015` for the trial only, writes clatchet's own version of it and tries the same substitution. PDKMaster could not draw it. Its transistor layouter makes the contact Activ as tall as the gate width, so a 0.16 um contact with its 0.07 um Activ enclosure needs W of at least 0.30 um, and at W = 0.15 um it stopped with an AssertionError in PDKMaster's geometry code. A separate check by hand found that W = 0.20, 0.25 and 0.29 um fail the same way and that W = 0.30 um is drawn. PDKMaster does draw a 0.15 um device without contacts, but such a device cannot stand in for a contacted finger, so no substituted layout exists for the narrow case.

You reproduce the layouts and the reference with these commands.

```
PDK_ROOT=/opt/pdk $TRIAL_VENV/bin/python scripts/pdkmaster_trial.py build/pdkmaster_template
PDK_ROOT=/opt/pdk $PYTHON_EXE -m clatchet.build gds --out build/pdkmaster_reference --cell clatchet_inv_x1
```

The `clatchet_inv_x1` that the script writes matched the one from `clatchet.build` on every layer, with an empty XOR. The DRC ran on the file from `clatchet.build`, with the same options as above and a run folder under `/tmp`.

### DRC results

| Layout | Top cell | NMOS and PMOS W (um) | Rule: count | Runner verdict |
| --- | --- | --- | --- | --- |
| clatchet's own inverter | `clatchet_inv_x1` | 0.74 and 1.11 | none: 0 | Passed |
| Template with PDKMaster devices | `tpl_inv_x1_pdkm` | 0.74 and 1.11 | none: 0 | Passed |
| clatchet's own narrow inverter | `clatchet_inv_w015` | 0.15 and 0.225 | none: 0 | Passed |
| Template with PDKMaster devices | `tpl_inv_w015_pdkm` | 0.15 and 0.225 | not drawn | Not run |

The latch-up rules that the bare transistors failed pass here, because the template's rings give both devices their ties. No LVS or extraction was run on these layouts.

### What differed

The Activ, GatPoly, pSD and NWell of `tpl_inv_x1_pdkm` are identical to those of `clatchet_inv_x1` after merging, and only the contacts and Metal1 differ. PDKMaster draws each Activ as three overlapping boxes, one pad under each contact column and one across the gate, and they merge to the project's rectangle from x = 0.57 um to 1.38 um. Its contact columns sit 0.255 um from the gate centre, at x = 0.72 um and 1.23 um, which is where the project puts them. Both draw two contact rows on the NMOS and three on the PMOS. PDKMaster centres the rows in the Activ band, while the project packs them against the band edge next to the gate heads. The NMOS contacts therefore span y = 0.84 um to 1.34 um instead of 0.89 um to 1.39 um, with 0.12 um of Activ at each end instead of 0.07 um and 0.17 um. The PMOS contacts span y = 3.295 um to 4.135 um instead of 3.23 um to 4.07 um, with 0.135 um at each end instead of 0.07 um and 0.20 um. PDKMaster extends each gate 0.18 um past the Activ at both ends, from y = 0.54 um to 1.64 um and from 2.98 um to 4.45 um, where the project stops the gate 0.07 um past the Activ on the head side and joins it to the head bar. The extra length lies inside the head bar. PDKMaster's pSD boxes merge to the project's rectangle, 0.18 um beyond the PMOS Activ at the sides and 0.30 um beyond it at the ends. PDKMaster also draws its own NWell 0.31 um around the PMOS Activ, which lies inside the ring's NWell. Neither draws an implant for the NMOS. PDKMaster adds a Metal1 pad 0.16 um wide over each contact column, reaching 0.05 um past the outer contacts. The source pads lie inside the project's rail straps. The drain pads stick out of the output strap by 0.10 um at the bottom and 0.115 um at the top.

### Conclusion

PDKMaster's devices pass the kit's DRC in the row template at W = 0.74 um and 1.11 um, but PDKMaster cannot draw the contacted 0.15 um finger that the template must also hold, so for that width they were not checked.
