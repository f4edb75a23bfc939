Second calibration of the mode bench on a clock edge
====================================================

The first mode bench raised en again at 3.85 us, exactly on a rising clock edge, so the synchroniser took it one cycle late and every decision of the second calibration came 50 ns later than planned. The low_gain changes meant to fall 5 ns before a decision fell 55 ns before it (toggle leads printed as 55.3 and 55.5 ns). The en drop now ends 27 whole clock periods after the first en rise, on a falling edge as the first one does, and the printed leads are 5.1 to 5.6 ns at every corner.
