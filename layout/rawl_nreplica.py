from primitives import save, start
from rawl_preplica import GATES, INPUTS, replica

if __name__ == "__main__":
    start("rawl_nreplica")
    chains = [(name, name + "_b", gate) for name, gate in zip(INPUTS, GATES)]
    # The array is about 1.7 times as wide as the pfet one, so its bands are 3.8 um rather than 2.5 um
    # to keep both straps under 0.5 ohm.
    replica("n", 0.5, 0.7, 3.8, chains)
    save()
