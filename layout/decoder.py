#!/usr/bin/env python3
"""The sections' thermometer decoder alone, for its own DRC and LVS."""
import banks
import standalone

if __name__ == "__main__":
    standalone.main(banks.decoder, "rosbiq_decoder")
