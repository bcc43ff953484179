# vcmo too high in the first cut

The first vcmo stack used R2 = 400 um of res_high_po_0p35, and vcmo came out at 1.14 V at tt and 1.21 V at ff_hot. The drop across R2 (0.4 V) was far larger than needed on top of the 0.74 V diode. A sweep of R2 and the diode size at tt, ss_cold and ff_hot showed that R2 = 100 um with the W/L 1/4 diode holds vcmo within 10 mV over the three corners. R2 = 110 um centres it at 0.851 V at tt.
