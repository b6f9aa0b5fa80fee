** bench
BIT ITREF GND I = 8.6x*(temper+273.15)/300.15*{tune} m=1
