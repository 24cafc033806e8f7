"""umpassadder.slices"""
