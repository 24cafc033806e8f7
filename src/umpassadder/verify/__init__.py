"""umpassadder.verify"""
