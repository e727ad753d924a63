rect a -1.5 0 -0.5 0
rect b 0.5 0 1.5 0
