"""The grader: one engine that reads a lab's datasheet and scores a layout level by level."""
