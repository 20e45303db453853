transitions_ns = [0.05, 0.5]
chain = []
