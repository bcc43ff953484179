# Core: output resistance below the Rout·C budget

The budget is Rout·C of at least 1 ms at ff_hot, over the whole ±250 mV swing a side, with the CMFB closed.

| Attempt | Change | Rout·C at balance, ff_hot | Lowest over the swing, ff_hot |
|---|---|---|---|
| 1 | Cascodes 4/1 um, sinks and sources at L = 4 um | 230 us | 170 us |
| 2 | Cascodes at L = 4 um, fold nodes raised to 0.35 V, output sources 16/8 um | 1.6 ms | 0.68 ms (common mode lost, see core-cmfb-swing.md) |
| 3 | Second input cell added, sinks grown to 6 uA | 1.06 ms | 0.91 ms |
| 4 | Cascode under the fold sinks (xmnl1, xmnl2) | 2.7 ms | 2.2 ms |

The NMOS side limited every version. Replacing the sinks with ideal current sources raised Rout·C to 3.7 ms, while lengthening the sink units from 8 um to 16 um changed almost nothing, because the gds of nfet_01v8 at 0.35 V of Vds hardly falls with L in these models. A second cascode under the fold node fixed it. It is a regular-Vt device on the same gate as the low-Vt output cascode, so it settles about 0.12 V lower and leaves the sinks about 0.23 V without another bias leg.

Rout·C is now 3.6 to 4.8 ms at balance and at least 1.5 ms over the swing at every corner, after the matching changes in core-offset.md.
