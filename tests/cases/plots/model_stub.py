"""Stand-in for model.screen in the plot tests"""
import argparse
import json

parser = argparse.ArgumentParser()
parser.add_argument("--params")
parser.add_argument("--pause-us", type=float)
parser.add_argument("--tap-low")
parser.add_argument("--tap-high")
parser.add_argument("--passes")
args = parser.parse_args()
shift = json.load(open(args.params))["shift"]

# print a known answer: above K_PIN from 100 us on in even columns, below it from 10 us on, column 5 one tap higher
for column in range(16):
    above = 15 - shift if args.pause_us >= 100 and column % 2 == 0 else 16
    below = 2 + shift + (column == 5) if args.pause_us >= 10 else 16
    print(f"column {column} above {above} below {below}")
