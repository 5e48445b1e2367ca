# ESD diode area in square micrometres

The kit symbol's default diode size (area=1e12, perim=4e6) gave pad_esd a capacitance of about 1.8 mF in ac analysis, because the combined model set reads area in square micrometres and perimeter in micrometres with no scale factor. The diodes now take area=20 and perim=24.
