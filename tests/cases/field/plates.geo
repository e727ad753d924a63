rect top 0 1 2 1
rect bot 0 0 2 0
