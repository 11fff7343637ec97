window_ua_um = [13, 26]
