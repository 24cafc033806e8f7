"""umpassadder.tech"""
