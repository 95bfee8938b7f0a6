from primitives import save, start
from rawl_preplica import GATES, INPUTS, replica

# rows 0 and 2: the net of the legs k places left and right of the centre line
OUTER = {
    1: "gate5", 2: "gate4", 3: "gate5", 4: "gate3", 5: "gate5", 6: "gate4", 7: "gate5", 8: "gate2",
    9: "gate5", 10: "gate4", 11: "gate5", 12: "gate3", 13: "gate5", 14: "gate4", 15: "gate5", 16: "gate6",
    # the main device's 4-leg part
    17: "gate6",
}

# row 1, either side of the half pair; the LSB leg has a main leg as its mirror image
CENTRE = {1: ("gate0", "gate6"), 2: "gate1"}
CENTRE.update({k: "gate6" for k in range(3, 17)})

if __name__ == "__main__":
    start("rawl_nreplica")
    chains = [(name, name + "_b", gate) for name, gate in zip(INPUTS, GATES)]
    replica("n", 0.6, 0.7, 6.5, chains, OUTER, CENTRE)
    save()
