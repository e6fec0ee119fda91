# a net set whose array of nets is empty
net = []
