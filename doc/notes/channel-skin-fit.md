# Channel skin branches

With the R-L branch corners spread only across the fit band, the branch sum flattened at both ends and missed Rs sqrt(f) by 8 to 10 % near the band edges, which cost 0.15 dB at 5 GHz on the long channel. The corners now run from 0.15 times the lower edge to 5 times the upper edge of the 20 MHz to 30 GHz band, and seven branches follow the skin impedance Rs sqrt(f) (1 + j) within 1 % inside it. The skin term keeps its internal reactance, because parallel R-L branches always produce one.
