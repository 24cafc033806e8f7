"""umpassadder.cells"""
